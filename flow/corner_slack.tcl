# ----------------------------------------------------------------------
# corner_slack.tcl  Worst slack of the routed block at each corner
# ----------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# One line a corner and check, in ns. A check with no timed path is
# written as "none", which the flow bench refuses.
set report [open $::env(REPORTS_DIR)/7_corner_slack.rpt w]
puts $report "# worst slack of 6_final.odb with 6_final.spef, ns"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $min_max]
    if { abs($slack) > 1e6 } {
      set slack none
    } else {
      set slack [format "%.4f" $slack]
    }
    puts $report [format "%-6s %-5s %s" $corner $check $slack]
  }
}
close $report
