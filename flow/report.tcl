# CORNER SLACK
# The flow's own reports give the worst slack over both corners, so each corner is reported here as well.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "\n=========================================================================="
    puts $file "finish $corner $check"
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
  }
}
