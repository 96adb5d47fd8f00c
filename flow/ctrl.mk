# CTRL through the kit's stock flow

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/ctrl.sdc

# every output of the flow under build/flow
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export NUM_CORES ?= 2

# repair at both corners with 0.1 ns of margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# A sparse placement leaves the detailed router fewer clashes between neighbouring pins.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# Clock tree leaves take 8 registers at most, because the kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's own tracks miss the cells' grid, so the tracks and the router's layer
# adjustment are the project's.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# One access point a pin, in both routers. With the default, pin access took about 90 CPU-s in each
# step and every pass of the detailed router about 2.5 times as long.
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/pin_access.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -verbose 1

# Keep the ports off the left and right edges. The Metal1 rails run out to the core ring there, and
# a Metal3 port placed beside one of their via stacks is a clash that the router clears only in its
# slow passes over stubborn tiles.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# plain fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
