# ============================================================================
# corners.tcl  Worst slack and electrical checks per corner
# ============================================================================
# Runs after the flow's final report, with the routed design, its extracted
# parasitics and the derated SDC loaded.

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  puts $report [format "corner %-6s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}

puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"
close $report
