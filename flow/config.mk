# Sequencer flow settings

SEQUENCER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT     := $(abspath $(SEQUENCER_FLOW_DIR)/..)

export DESIGN_NAME     = eurus_seq
export DESIGN_NICKNAME = eurus_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/eurus_seq.sv
export SDC_FILE      = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# Repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is far larger than the cells need, because the stock grid's TopMetal1 straps do not
# fit a smaller one (PDN-0185).
export DIE_AREA      = 0 0 135 135
export CORE_AREA     = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.3

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(SEQUENCER_FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid
export MAKE_TRACKS   = $(SEQUENCER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
