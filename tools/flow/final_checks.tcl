set path $::env(REPORTS_DIR)/6_final_checks.rpt
close [open $path w]

proc heading {path text} {
    set report [open $path a]
    puts $report $text
    close $report
}

# worst slack of each path group, one corner at a time
foreach corner $::env(CORNERS) {
    heading $path "\n==== corner $corner\n---- setup slack"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $path
    heading $path "---- hold slack"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $path
}

# antennas on the final database
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt]
heading $path "\n==== antennas\nnet violations $antenna_nets"

# worst paths for the record
foreach corner $::env(CORNERS) {
    heading $path "\n==== paths $corner"
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4 >> $path
}
