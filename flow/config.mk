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

# Leave the ports unbuffered
# The pins see only the short wiring to the analog blocks and the macro's pins, and every buffer
# leaks in power-down.
export DONT_BUFFER_PORTS = 1

# Clock tree of the smallest buffers within the fanout limit of 8, without dummy loads
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1 \
                  -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(SEQUENCER_FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid
export MAKE_TRACKS   = $(SEQUENCER_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
