# ============================================================================
# corners.tcl : worst setup and hold slack at each corner
# ============================================================================
# The flow's final report gives one worst setup slack over both corners, to
# two digits. This one, from the same session (routed parasitics, final
# SDC), names each corner; every path group counts (clk and asynchronous).
proc corner_worst_slack {corner side} {
  set ends [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack \
              -group_path_count 1]
  if {[llength $ends] == 0} {
    error "corners.tcl: no $side path at corner $corner"
  }
  return [sta::format_time [[lindex $ends 0] slack] 4]
}

set corners_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $corners_file "Corner: $corner"
  puts $corners_file "worst slack max [corner_worst_slack $corner max]"
  puts $corners_file "worst slack min [corner_worst_slack $corner min]"
}
close $corners_file
