# Luzrot build: netlists, sequencer views, then the top bench at tt in both ranges
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
SEQ := build/seq/luzrot_seq.vvp build/seq/luzrot_seq_gates.spice
FLOW_SPICE := build/flow/luzrot_seq_flow.spice
DEPS := build/python.stamp

.PHONY: all build deps netlists seq flow layout power top test pytest signoff crossings plots clean
all: build top

# the flow runs on one core for about 2 minutes, beside the netlists and the tap's layout
build: deps
	$(MAKE) -j4 netlists seq flow layout power

# the Python packages the scripts, the model and the tests import
deps: $(DEPS)

$(DEPS): pyproject.toml
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -e ".[test,doc]"
	@touch $@

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and runs started in one second need the memory undo
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

seq: $(SEQ)

build/seq/luzrot_seq.vvp: rtl/luzrot_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s luzrot_seq -o $@ $< $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

build/seq/luzrot_seq_gates.spice: rtl/luzrot_seq.sv scripts/seq_gates.py
	python3 scripts/seq_gates.py

# the routed sequencer, which the off bench simulates; the flow runs on one core in about 2 minutes
flow: $(FLOW_SPICE)

$(FLOW_SPICE): rtl/luzrot_seq.sv $(wildcard flow/*) scripts/flow_spice.py scripts/seq_gates.py
	bash flow/run_flow.sh build/flow
	python3 scripts/flow_spice.py build/flow $@

# copies of the macro's netlists with a 0 V source in each block's supply,
# for the power split (benches/power.sp, run by hand: the sources leave the
# operating point unsolved at ss_cold, so the top bench keeps the plain netlist)
power: build/power/luzrot_pw.spice

build/power/luzrot_pw.spice: spice/luzrot_analog.spice spice/luzrot_core.spice build/cells/rtwo_buf.spice scripts/power_split.py
	python3 scripts/power_split.py --out $@

# the tap's layout, drawn by Magic in batch from its Tcl script, and its
# extracted netlist with the fingers of each device merged for the macro's benches
layout: build/layout/rtwo_tap.gds build/extracted/rtwo_tap_merged.spice

build/layout/rtwo_tap.gds: layout/rtwo_tap.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "$@: not written"; exit 1; }

build/extracted/rtwo_tap.spice: build/layout/rtwo_tap.gds build/cells/rtwo_tap.spice signoff/rtwo_tap.toml
	signoff extract signoff/rtwo_tap.toml rtwo_tap

build/extracted/rtwo_tap_merged.spice: build/extracted/rtwo_tap.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

top: build
	signoff sim signoff/luzrot.toml top --corner tt

test: build pytest signoff

pytest: deps
	python3 -m pytest -q tests

# parallel runs: one a core, but at most one for each 3.5 GB of available
# memory (a top-bench run holds 2.8 GB, a direction-bench run 4 GB; eight at
# once were killed for memory on a 24 GB machine)
JOBS ?= $(shell awk -v n=$$(nproc) '/MemAvailable/ {j = int($$2 / 3500000); if (j < 1) j = 1; if (j > n) j = n; print j}' /proc/meminfo)

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config -j $(JOBS)"; signoff run $$config -j $(JOBS) || exit 1; \
	done

# each block's shortest bench at the crossings, outside CI
crossings: build
	python3 scripts/crossings.py

# the datasheet's plots from the last sign-off run (not part of CI)
plots: deps
	python3 scripts/datasheet_plots.py --signoff build/signoff/luzrot --out doc/plots --run-name "$(RUN)"

clean:
	rm -rf build
