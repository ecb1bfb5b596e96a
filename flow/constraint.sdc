# ============================================================================
# constraint.sdc              clock and port budgets of the controller
# ============================================================================

current_design calibration_controller

set clk_period   10.0
set input_delay  2.0
set output_delay 2.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# The specification's 5% derate, so that the flow repairs against it
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# start and run are asynchronous to clk, and so are ovf_pos and ovf_neg, which
# come from the overflow comparator through the controller's own two-stage
# synchroniser. Their input delay only bounds the wiring to the first register
# and implies no phase relation to clk.
#
# rst_n is asserted at any time, but its release is timed against clk as
# recovery and removal because the controller has no reset synchroniser.
set_input_delay $input_delay -clock clk [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay $output_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
