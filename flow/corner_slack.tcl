# worst slack at each corner

# write both checks of every corner, as report_worst_slack prints them
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]
foreach corner $::env(CORNERS) {
    puts $report "Corner: $corner"
    puts $report [format "worst slack max %.4f" [worst_slack -corner $corner -max]]
    puts $report [format "worst slack min %.4f" [worst_slack -corner $corner -min]]
}
close $report
puts "Worst slack at each corner written to $report_file"
