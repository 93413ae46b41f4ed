# =============================================================================
# config.mk : encoder in the stock ORFS flow for ihp-sg13g2
# =============================================================================

# LEPFOLD_ROOT is set by scripts/encoder_flow.py.
FLOW_DIR := $(LEPFOLD_ROOT)/flow

export DESIGN_NAME        = lepfold_encoder
export DESIGN_NICKNAME    = lepfold_encoder
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LEPFOLD_ROOT)/rtl/lepfold_encoder.sv
export SDC_FILE           = $(FLOW_DIR)/lepfold_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_HOME)/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# The kit's Liberty limits every output to a fanout of 8, clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill because they are placed after detailed
# routing and can break its clean result.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
