FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DESIGN_DIR)/../rtl)

export DESIGN_NAME = salquad_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/salquad_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/salquad_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so routing runs on tracks of the
# cells' own pitch with a lighter layer adjustment.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# no decap cells, only plain fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
