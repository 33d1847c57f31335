# worst setup and hold slack at each corner, on the routed design with its SPEF and the SDC's derates
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_slack %.4f hold_slack %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
close $report

# the paths behind them
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_setup.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_hold.rpt
}
