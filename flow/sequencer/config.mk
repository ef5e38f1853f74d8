# Sequencer flow on ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/constraint.sdc

# Read again after the tree, where SDC_FILE is no longer set
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# Repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
# The power ring needs 16.5 um outside the core and a core of at least 100 um.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Budget the ports against the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Fill without decap cells, which break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
