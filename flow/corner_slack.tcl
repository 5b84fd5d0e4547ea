# Worst setup and hold slack at each corner, for flow/run.py
# with_output_to_variable runs its body in its own scope and hides any error, so the command
# goes in with its values already substituted, and flow/run.py fails on an empty section.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    with_output_to_variable text \
      [list report_checks -scenes $corner -path_delay $delay -format slack_only]
    puts $report "# $corner $check"
    puts $report [string trim $text]
  }
}
close $report
