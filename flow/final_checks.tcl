source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# the committed constraints, not the flow's rewritten copy
read_sdc $::env(SINC3_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# worst path of each group, one corner at a time
set report $::env(REPORTS_DIR)/final_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner path_delay $delay"
    close $stream
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 -digits 4 >> $report
  }
}

check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt
