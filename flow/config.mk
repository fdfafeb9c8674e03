FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow unsets SDC_FILE before clock tree synthesis, so the post-tree hook reads this one
export CTRL_SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.70

# two sites of padding each side of a cell keep neighbouring pins apart, which cut the
# router's passes over via and minimum-area clashes on Metal2 and took its CPU from 130 to 80 s
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# clock tree
# the Liberty's fanout limit of 8 binds the tree too, the root's included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export SKIP_REPORT_METRICS = 1
