# After the final report: the worst setup and hold slack at each corner, with the extracted
# parasitics and the derates of the SDC, for the flow bench
set stream [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $stream [format "%s setup_ns %.4f" $corner [worst_slack -max -corner $corner]]
  puts $stream [format "%s hold_ns %.4f" $corner [worst_slack -min -corner $corner]]
}
close $stream
