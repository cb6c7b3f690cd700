# ------------------------------------------------------------------------------
# config.mk: ORFS settings for cds_sequencer on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME     = cds_sequencer
export DESIGN_NICKNAME = cds_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cds_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
# The stock flow repairs only the corner it is given, so both extremes are
# loaded and hold is repaired at the fast one with some margin.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core keeps the platform's 17.5 um ring margin. At 55 um square it left
# no room for the TopMetal straps (PDN-0185), so it is 100 um.
export DIE_AREA  = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5

export PLACE_DENSITY = 0.5

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, so they are made on the cells'
# own pitches, with a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
