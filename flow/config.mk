# ------------------------------------------------------------------------------
# config.mk  --  OpenROAD flow settings for lasova_ctrl
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = lasova_ctrl
export DESIGN_NICKNAME    = lasova_ctrl

# Sources and constraints
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the clock tree step, so the rerun after the tree reads
# the constraints under a name of its own.
export LASOVA_SDC         = $(FLOW_DIR)/constraint.sdc

# Corners
# Synthesis maps at the slow corner. Placement, the tree and routing repair
# against both, because the flow's default corner is the fast one.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# Timing repair
# The tree's own repair is replaced by POST_CTS_TCL, which rereads the SDC
# once the tree is built so that port delays count from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
export SKIP_LAST_GASP     = 1

# Finish
# The grid's drop analysis is of no use to a block this small.
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
