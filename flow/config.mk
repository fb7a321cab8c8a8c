# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for dsm_test
# ----------------------------------------------------------------------------

# Design
export DESIGN_NAME     = dsm_test
export DESIGN_NICKNAME = dsm_test
export PLATFORM        = ihp-sg13g2

export FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dsm_test.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The power ring needs a core near 100 um, so the die is far larger than
# the logic needs.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty limits fanout to 8, and that binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.1

# Fill
# The fill runs after routing and takes filler cells only, because decap
# cells put in at that stage are not DRC clean on this kit.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES = 4
export OR_SEED   = 4242
