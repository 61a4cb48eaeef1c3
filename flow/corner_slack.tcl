# Several corners in one session mix a divided clock's latency between them, so each corner is
# timed again in a session of its own, on the final layout and its extracted parasitics.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt

if { [info exists ::env(SLACK_CORNER)] } {
  set corner $::env(SLACK_CORNER)
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
  }
  read_db $::env(RESULTS_DIR)/6_final.odb
  read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
  read_spef $::env(RESULTS_DIR)/6_final.spef
  set_propagated_clock [all_clocks]

  foreach {check delay} {setup max hold min} {
    set report [open $corner_report a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -format slack_only -digits 3 >> $corner_report
  }
} else {
  close [open $corner_report w]
  foreach corner $::env(CORNERS) {
    exec env SLACK_CORNER=$corner {*}$::env(OPENROAD_CMD) [info script] >@ stdout 2>@ stderr
  }
}
