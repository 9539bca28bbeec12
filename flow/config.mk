export DESIGN_NAME = ruban_ctrl
export PLATFORM = ihp-sg13g2

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/ruban_ctrl.sdc

# the flow unsets SDC_FILE before the step after the tree, so that step reads the SDC by this name
export CONTROLLER_SDC = $(FLOW_FOLDER)/ruban_ctrl.sdc

export NUM_CORES = 2

# repair at both Liberty corners, not at one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid; these pitches and a layer
# adjustment of 0.3 route in a third of the time.
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Liberty's fanout limit of 8 binds the tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree with the SDC read again, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# decap cells placed before detailed routing leave DRC markers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
