# Calibration logic on ihp-sg13g2
LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LOGIC_ROOT := $(abspath $(LOGIC_DIR)/../..)

export DESIGN_NAME = cal_logic
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog source
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/cal_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Build the clock tree
# Liberty's fanout limit of 8 also binds the tree, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cell grid
export MAKE_TRACKS = $(LOGIC_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# Fill without decap cells
# The decap cells break rule M1.b of the kit's DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
