# =============================================================================
# config.mk  OpenROAD flow settings of virbiq_testctl
# =============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = virbiq_testctl
export DESIGN_NICKNAME    = virbiq_testctl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../logic/virbiq_testctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/virbiq_testctl.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

# The core is far larger than six registers need, because the platform's
# power ring sits 16.5 um outside it and its straps are 75.6 um apart.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.6

# -----------------------------------------------------------------------------
# Clock tree and fill
# -----------------------------------------------------------------------------

# The kit's Liberty limits every output to a fanout of 8, clock buffers too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Decap cells are left out of the fill, so only the plain fillers remain.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
