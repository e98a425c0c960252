#------------------------------------------------------------------------------
# config.mk  tcount on the SG13G2 standard cells
#------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
HOOK_DIR := $(abspath $(WORK_HOME))/hooks

# design
export DESIGN_NAME        = tcount
export DESIGN_NICKNAME    = tcount
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/tcount.sv)
export SDC_FILE           = $(FLOW_DIR)tcount.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is sourced again once the clock tree is built, and SDC_FILE is
# unset by then, so it is passed under a name of its own.
export TCOUNT_SDC         = $(SDC_FILE)

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# clock tree
# Liberty's fanout limit of 8 binds the tree, so the leaves are clustered
# by 8 at most.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# timing repair
# Repair after the tree runs from POST_CTS_TCL, once the port budgets have
# been set again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(HOOK_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1

# routing
# The platform's tracks miss the cells' grid. The tracks are redrawn at the
# cells' pitches and the layer adjustment is raised to 0.3.
export MAKE_TRACKS        = $(HOOK_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(HOOK_DIR)/fastroute.tcl

# fill
# Decap cells are left out of the fill.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2
