export DESIGN_NAME = bectrim_logic
export DESIGN_NICKNAME = bectrim_logic
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(FLOW_DIR)..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT)/rtl/datapath.sv $(PROJECT)/rtl/scan_controller.sv $(PROJECT)/rtl/logic.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# both Liberty corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty allows a fanout of 8, the clock tree's leaves included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# one thread, beside the simulations of a sign-off run
export NUM_CORES = 1
