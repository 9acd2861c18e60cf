# ---------------------------------------------------------------------------
# config.mk  ORFS settings of swecal_ctrl on sg13g2_stdcell
# ---------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME              = swecal_ctrl
export PLATFORM                 = ihp-sg13g2
export NUM_CORES                = 2

export VERILOG_FILES            = $(FLOW_DIR)/../rtl/swecal_ctrl.sv
export SDC_FILE                 = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND       = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN        = 0.1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The power ring needs a core of at least 100 um and 20 um to the die edge.
# The core snaps inward to the rows, so it is drawn a little larger. It is
# sized for the 8,700 um2 of cells at the placement density below, because
# the placer raises its target to the utilisation of a smaller core.
export DIE_AREA                 = 0 0 190 190
export CORE_AREA                = 20 20 170 170
export PLACE_DENSITY            = 0.5

# ---------------------------------------------------------------------------
# Clock tree and routing
# ---------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree leaves too. At 100 um the tree
# on a 110 um core had no buffer between its root and 16 leaf buffers, and
# 50 um keeps a buffer level there.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 50

# The platform's tracks miss the cell grid. The empty FASTROUTE_TCL makes the
# floorplan take ROUTING_LAYER_ADJUSTMENT instead of the platform's 0.05.
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells break rule M1.b
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED                  = 1
