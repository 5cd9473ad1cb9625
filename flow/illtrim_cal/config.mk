FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = illtrim_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/illtrim_cal.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the slow and the fast corner, not at typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid. Tracks on the cells' pitch and a 0.3 layer
# adjustment keep detailed routing short.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decaps are left out of the fillers, which are placed before detailed routing so that its
# violation report covers them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/fill.tcl

export NUM_CORES = 2
