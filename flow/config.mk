# Trim logic in the stock flow

export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# design
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# SDC_FILE is unset before clock tree synthesis. The post-tree hook finds the
# constraints under this name instead.
export TRIM_SDC_FILE = $(SDC_FILE)

# repair timing at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 175 175
export CORE_AREA = 17.5 17.5 157.5 157.5
export PLACE_DENSITY = 0.55

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the mean clock arrival at the registers, which exists
# only once the tree is built. Timing is repaired after the hook reads the
# constraints again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# Decap cells are left out of the fill. The fill is placed before detailed
# routing, where the router checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
