set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

# ---- WORST SLACK OF EACH CORNER ----
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $path a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $path
  }
}
