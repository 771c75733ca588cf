# corners: the worst setup and hold path of each corner, appended to the final report

set report $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fd [open $report a]
    puts $fd "\n=========================================================================="
    puts $fd "finish report_checks -path_delay $delay -corner $corner"
    puts $fd "--------------------------------------------------------------------------"
    close $fd
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded >> $report
  }
}
