source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_cmd_units -time ns

# parasitics
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -digits 4 > $::env(REPORTS_DIR)/measure_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -digits 4 > $::env(REPORTS_DIR)/measure_hold_$corner.rpt
}

# antennas
check_antennas
