# ============================================================================
# corner_slack.tcl    Worst setup and hold slack of each corner
# ============================================================================

# Sourced by the flow's final report, after the parasitics are read. A corner
# with no timed path is written as "none", which the parser refuses.
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner \
                -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
      puts $report [format "%-6s %-6s none" $corner $check]
      continue
    }
    set worst [lindex $ends 0]
    puts $report [format "%-6s %-6s %s" $corner $check \
                    [sta::format_time [$worst slack] 4]]
  }
}

close $report
