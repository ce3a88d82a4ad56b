# worst slack of each path group, one corner at a time, on the extracted final layout
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
set file [open $corner_report w]
close $file

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $corner_report a]
    puts $file "=== $check $corner"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $corner_report
  }
}
