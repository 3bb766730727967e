# ---------------------------------------------------------------------------
# config.mk  Decoder settings for the stock flow
# ---------------------------------------------------------------------------
FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = pelta_decoder
export DESIGN_NICKNAME    = pelta_decoder
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/pelta_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow drops SDC_FILE before clock tree synthesis, so the post-tree
# script finds the constraints under this name.
export PELTA_SDC          = $(FLOW_DIR)/constraint.sdc

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 55
export PLACE_DENSITY      = 0.7
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty allows a fanout of 8, which binds the tree's leaves as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Ports are timed against the built tree, so timing is repaired after the
# constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, so it holds filler cells only and
# no decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
