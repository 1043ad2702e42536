# worst setup and hold endpoints of each corner, on the extracted parasitics
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  set channel [open $corner_report a]
  puts $channel "corner $corner"
  close $channel
  report_checks -path_delay max -scenes $corner -format end -group_path_count 1 \
    -digits 4 >> $corner_report
  report_checks -path_delay min -scenes $corner -format end -group_path_count 1 \
    -digits 4 >> $corner_report
}
