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

# Cells
# On AOI21x1 and OAI21x1 the router lands V1 on the upper tab of Y, whose M1
# enclosure comes 19.3 nm from the corner of B. The technology LEF allows 18 nm
# corner to corner on M1 and the design rule manual 20 nm (M1.S.6), so these two
# cells are kept out of synthesis. The platform assigns its own list after this
# file is read, so the whole list is given here.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
                                 AOI21x1_ASAP7_75t_R OAI21x1_ASAP7_75t_R

# Timing repair
# The tree's own repair is replaced by POST_CTS_TCL, which rereads the SDC
# once the tree is built so that port delays count from its mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20
export SKIP_LAST_GASP     = 1

# Routing
# Global routing has already stored every pin's access points, so the detailed
# router reuses them instead of computing them again. The other arguments are
# the flow's defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Finish
# The grid's drop analysis is of no use to a block this small. The bench
# times the routed design itself, so the flow's metric reports are skipped.
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
export SKIP_REPORT_METRICS = 1
