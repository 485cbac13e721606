# ============================================================================
# config.mk               ORFS design configuration of thule_null_cal
# ============================================================================

design_folder := $(abspath $(dir $(DESIGN_CONFIG)))
liberty_folder = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = thule_null_cal
export DESIGN_NICKNAME    = thule_null_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(design_folder)/../rtl/thule_null_cal.sv
export SDC_FILE           = $(design_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The specification's slow corner is ss, 1.62 V and -40 C. At 1.60 V the cold
# ss Liberty leaves this block less setup slack than the hot one, so it is
# taken. The fast Liberty is ff at 1.95 V, the highest in the kit, and -40 C,
# which leaves less hold slack than ff at 100 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(liberty_folder)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(liberty_folder)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.10

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 25
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100
