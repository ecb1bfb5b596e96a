# ============================================================================
# timing.tcl                  derated slow and fast timing, final design
# ============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Set again here, so that the figures do not rest on the SDC
set_timing_derate -late  1.05
set_timing_derate -early 0.95

set report $::env(REPORTS_DIR)/7_derated_timing.rpt
file delete $report

# ----------------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -corner $corner -path_delay $min_max -fields {slew cap fanout} \
      -digits 3 >> $report
  }
}
check_setup -verbose >> $report

# ----------------------------------------------------------------------------
# Worst slacks
# ----------------------------------------------------------------------------
# A corner without constrained paths gives an infinite slack, which stops
# the run.
set stream [open $report a]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack -scene $corner -$min_max]
    if { abs($slack) > 1e6 } {
      error "no $check paths at the $corner corner"
    }
    puts $stream [format "slack %s %s %.3f" $check $corner $slack]
  }
}
close $stream
