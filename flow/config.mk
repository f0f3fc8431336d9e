# ============================================================================
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ============================================================================
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = khulp_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)../rtl/khulp_seq.sv
export SDC_FILE           = $(FLOW_DIR)khulp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The 1.2 V family at -10% and +10% supply: ss at 1.08 V and 125 C, ff at
# 1.32 V and -40 C. The 1.35 V and 1.65 V files belong to the 1.5 V family.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The power ring needs a core of about 100 um and 20 um to the die edge, far
# more than the few dozen cells fill.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.65

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty caps fanout at 8, and the clock tree is held to it too. The port
# delays in the SDC do not follow the tree, so the stock repair after CTS is
# kept and SKIP_CTS_REPAIR_TIMING is left unset.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Decap cells break rule M1.b in the kit's DRC, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
