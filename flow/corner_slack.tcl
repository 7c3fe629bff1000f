# Worst slack at each corner

# Report every path group at each corner alone, because the stock report gives only the worst setup slack over both.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "\n=========================================================================="
    puts $report "finish $corner $check"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $path
  }
}
