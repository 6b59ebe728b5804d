# ---------------------------------------------------------------------------
# corner_report.tcl  worst slack and power of each corner
# ---------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

proc report_title { report title } {
  set channel [open $report a]
  puts $channel "\n== $title"
  close $channel
}

foreach corner $::env(CORNERS) {
  report_title $report "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  report_title $report "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
  report_title $report "power $corner"
  report_power -scene $corner -digits 4 >> $report
}
