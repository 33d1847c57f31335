# ldo_seq on sky130hd, for the stock flow in $FLOW_HOME (flow/run.sh sets WORK_HOME and NUM_CORES)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ldo_seq
export DESIGN_NICKNAME = ldo_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ldo_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, each timed with the 5% derate of the SDC
# The cells run on VIN (1.62 to 1.98 V, -40 to 125 C). Of the kit's views, ss at 1.60 V, -40 C is the
# slowest at or below 1.62 V, and ff at 1.95 V, -40 C the fastest near 1.98 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: about 20 cells; one met4 and one met5 strap of the stock grid cross the core
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# port buffers: left to itself, the resizer picks the delay buffer clkdlybuf4s15_1, which put 0.8 ns
# and a 0.66 ns edge on EN's reset tree at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# the router's seed, the flow's only one
export OR_SEED = 7

# hooks
export POST_CTS_TCL          = $(FLOW_DIR)/cts_names.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
