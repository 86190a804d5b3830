# worst slack of each path group, one corner at a time
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set report [open $filename a]
        puts $report "corner $corner $check"
        close $report
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $filename
    }
}
