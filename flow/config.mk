# Wake sequencer: ORFS design configuration
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = wake_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/wake_seq.sv
export SDC_FILE      = $(FLOW_DIR)/wake_seq.sdc
# SDC_FILE is unset by the tree's step; the post-tree script reads this one
export WAKE_SEQ_SDC  = $(FLOW_DIR)/wake_seq.sdc

# Floorplan: sixteen rows, the least core that the platform's TopMetal straps fit (PDN-0185);
# the margin holds its power ring
export DIE_AREA  = 0 0 96.96 98.28
export CORE_AREA = 18.24 18.9 78.72 79.38
export PLACE_DENSITY = 0.30

# Both corners repaired, with hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree: repair after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
