# ============================================================================
# config.mk                   stock OpenROAD flow of the controller
# ============================================================================

FLOW_FILES := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = calibration_controller
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_FILES)/../rtl/calibration_controller.sv)
export SDC_FILE           = $(FLOW_FILES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no Liberty at 1.98 V, so ff_n40C_1v95 is the fast corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
# The PDN places a met4 strap at the core's edge. With the default margin of
# 1 um its met3 via pads sat 0.1 um from the met3 pins, which the router could
# not clear, so the core is kept 4 um inside the die.
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60
export OR_SEED            = 1
