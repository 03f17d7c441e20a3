# holdpll_ctrl on sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME = holdpll_ctrl
export DESIGN_NICKNAME = holdpll_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/holdpll_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)holdpll_ctrl.sdc
export HOLDPLL_SDC = $(SDC_FILE)

# Read the SystemVerilog with the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang

# Give ABC the feedback counter's period in ps, in place of the 10 it would read from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 3200

# Leave the counters to ABC, since the kit's half adders chain the feedback count's carry into a ripple
export ADDER_MAP_FILE :=

# Repair and report at both Liberty corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Let the repair size cells across widths. The platform's file, read after this one, sets 1, which allows
# only equal footprints.
override export MATCH_CELL_FOOTPRINT = 0

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair timing after the port budgets have been counted again from the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

# Pad conb_1 before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)tie_padding.tcl

# Report the worst slack of each corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
