# Luzrot sequencer on the stock ORFS flow, sky130hd, 250 MHz
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = luzrot_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/luzrot_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/luzrot_seq.sdc
# ORFS unsets SDC_FILE after synthesis; the CTS hook reads this one
export LUZROT_SDC = $(FLOW_DIR)/luzrot_seq.sdc
# ORFS would read the SDC's clk_period of 4.0 (ns) as ps
export ABC_CLOCK_PERIOD_IN_PS = 4000

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the built tree: SDC again after CTS, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# port buffers: the kit's buf_2, not the smallest delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# clock gate kept, but let go while the grid stage connects supplies
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_gate.tcl
export PRE_PDN_TCL = $(FLOW_DIR)/supply_gate.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep_gate.tcl

# tie cells padded before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pad_tie.tcl
