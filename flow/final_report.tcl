# Keastep sequencer corner report

# Report the worst setup and hold path of each corner on the extracted layout
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel "finish report_checks -path_delay $delay -corner $corner"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -corner $corner -digits 3 \
      -format full_clock_expanded >> $report
  }
}
