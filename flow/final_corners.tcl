# After the final report of piafrac_ctrl: the worst setup and hold paths at each
# corner on their own, appended to the final report in its own format, since
# the stock report gives only the worst over both corners.
set filename $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_puts "\n=========================================================================="
    report_puts "finish report_checks -path_delay $delay -corner $corner"
    report_puts "--------------------------------------------------------------------------"
    report_checks -path_delay $delay -corner $corner -digits 4 -format full_clock_expanded >> $filename
  }
}
