#!/usr/bin/env bash
# Luzrot sequencer: the stock ORFS flow on sky130hd into a work folder, then
# OpenSTA on the routed design at the slow and at the fast corner, one corner
# loaded at a time.
#   bash flow/run_flow.sh [WORK]      WORK: default $SIGNOFF_DIR, else build/flow
# Prints `name = number` figures; exits non-zero when a step fails or a figure
# can't be read. violations counts routing DRC after detailed route, antenna
# nets, and max slew, capacitance and fanout violators at both corners.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A lib=(
  [slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

fail() { echo "run_flow: $*" >&2; exit 1; }
for tool in make openroad sta yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for file in "$FLOW_HOME/Makefile" "${lib[slow]}" "${lib[fast]}"; do
  [[ -f $file ]] || fail "$file missing"
done

# the last `NAME = number` in FILE, or fail
figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -1)
  [[ -n $value ]] || fail "no '$1' in $2"
  echo "$value"
}

# tools that write to HOME get an empty one here
export HOME=$work/home
mkdir -p "$HOME"

# a fresh run: ORFS tracks the RTL and the SDC, not the config
rm -rf "$work"/{objects,logs,reports,results} "$work"/{flow,checks,sta_slow,sta_fast}.log
start=$(date +%s.%N)
# ORFS's steps race under a parent make's job server: run them one at a time
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -j1 -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  fail "ORFS stopped, see $work/flow.log"
fi
echo "flow_wall_s = $(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.0f", b - a }')"

res=$work/results/sky130hd/luzrot_seq/base
rep=$work/reports/sky130hd/luzrot_seq/base
logs=$work/logs/sky130hd/luzrot_seq/base
for file in 6_final.odb 6_final.v 6_final.spef; do
  [[ -s $res/$file ]] || fail "$res/$file missing or empty"
done
[[ -f $rep/5_route_drc.rpt ]] || fail "$rep/5_route_drc.rpt missing"

# routing DRC after detailed route: the router's count, and the report's entries
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
drc_listed=$(grep -c '^violation type' "$rep/5_route_drc.rpt" || true)
(( drc_listed > drc )) && drc=$drc_listed

# antennas, supplies, cells and the clock gate on the final database
cat >"$work/checks.tcl" <<EOF
read_db $res/6_final.odb
check_antennas
set block [ord::get_db_block]
set gate [\$block findInst clock_gate]
puts "clock_gate_kept = [expr {\$gate ne "NULL"
  && [[\$gate getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"}]"
set logic 0
set unpowered 0
foreach inst [\$block getInsts] {
  if {![regexp {__(tap|fill|decap)} [[\$inst getMaster] getName]]} { incr logic }
  foreach iterm [\$inst getITerms] {
    if {[[\$iterm getMTerm] getSigType] in {POWER GROUND} && [\$iterm getNet] eq "NULL"} {
      puts "unpowered: [\$inst getName]/[[\$iterm getMTerm] getName]"
      incr unpowered
    }
  }
}
puts "cells = \$logic"
puts "instances = [llength [\$block getInsts]]"
puts "unpowered_pins = \$unpowered"
EOF
openroad -no_init -no_splash -threads 1 -exit "$work/checks.tcl" >"$work/checks.log" 2>&1 ||
  fail "openroad checks failed, see $work/checks.log"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$work/checks.log" | tail -1)
[[ -n $antenna ]] || fail "no antenna count in $work/checks.log"
cells=$(figure cells "$work/checks.log")
instances=$(figure instances "$work/checks.log")
[[ $(figure clock_gate_kept "$work/checks.log") == 1 ]] ||
  fail "clock_gate is no longer the kit's dlclkp_1"
[[ $(figure unpowered_pins "$work/checks.log") == 0 ]] ||
  fail "cells with unconnected supply pins, see $work/checks.log"

# OpenSTA, one corner at a time: the flow's SPEF, the SDC with its 5% derate
declare -A setup hold electrical
for corner in slow fast; do
  log=$work/sta_$corner.log
  cat >"$work/sta_$corner.tcl" <<EOF
read_liberty ${lib[$corner]}
read_verilog $res/6_final.v
link_design luzrot_seq
read_spef $res/6_final.spef
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
set ::clock_tree_built 1
source $root/flow/luzrot_seq.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# set_load in the SDC came after the SPEF: read it again
read_spef $res/6_final.spef
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout
puts "== violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
  sta -no_init -no_splash -threads 1 -exit "$work/sta_$corner.tcl" >"$log" 2>&1 ||
    fail "sta at $corner failed, see $log"
  grep -q '^Error' "$log" && fail "sta at $corner reported an error, see $log"
  for section in "max slew" "max capacitance" "max fanout"; do
    grep -q "^$section\$" "$log" || fail "no $section report at $corner, see $log"
  done
  electrical[$corner]=$(sed -n '/^== violators/,/^== end/p' "$log" | grep -c 'VIOLATED' || true)
  setup[$corner]=$(sed -n 's/^worst slack max \([-0-9.]*\)$/\1/p' "$log")
  hold[$corner]=$(sed -n 's/^worst slack min \([-0-9.]*\)$/\1/p' "$log")
  [[ -n ${setup[$corner]} && -n ${hold[$corner]} ]] || fail "no worst slack at $corner, see $log"
  echo "check_setup_warnings_$corner = $(grep -c '^Warning' "$log" || true)"
done

least() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "cells = $cells"
echo "instances = $instances"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
for corner in slow fast; do
  echo "electrical_violations_$corner = ${electrical[$corner]}"
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "violations = $(( drc + antenna + electrical[slow] + electrical[fast] ))"
echo "setup_slack_ns = $(least "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(least "${hold[slow]}" "${hold[fast]}")"
