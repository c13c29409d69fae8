# Timing checks and the worst setup and hold paths at each corner, after extraction
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set fh [open $report w]
puts $fh "Check setup:"
close $fh
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops \
  -generated_clocks -no_input_delay -no_output_delay >> $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fh [open $report a]
    puts $fh "Corner: $corner $delay"
    close $fh
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
