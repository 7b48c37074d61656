# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the dufcal logic
# ------------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = dufcal_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/dufcal_logic.sv
export SDC_FILE           = $(FLOW_SOURCE)/dufcal_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period from a literal in the SDC, which this one lacks
export ABC_CLOCK_PERIOD_IN_PS = 62500

# The period leaves wide margins, so synthesis aims at fewer cells
export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
export MAKE_TRACKS      = $(FLOW_SOURCE)/make_tracks.tcl

# Two free sites beside each cell cut pin access from about 90 s to 15 s and
# halve the router's first pass, which otherwise clears Metal2 spacing faults
# between abutted cells
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2
