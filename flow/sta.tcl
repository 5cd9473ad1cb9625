source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# parasitics of the flow's own extraction at both corners
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# anything left unconstrained
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -loops -generated_clocks > $::env(REPORTS_DIR)/sta_check_setup.rpt

# worst paths, with the half-period paths between the clock's edges shown apart
set report $::env(REPORTS_DIR)/sta_paths.rpt
file delete $report
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -group_path_count 3 >> $report
  report_checks -path_delay min -scenes $corner -group_path_count 3 >> $report
  foreach {from to} {rise fall fall rise} {
    foreach delay {max min} {
      report_checks -${from}_from [get_clocks clk] -${to}_to [get_clocks clk] \
        -path_delay $delay -scenes $corner >> $report
    }
  }
}

foreach corner $::env(CORNERS) {
  puts "slack setup $corner [format %.4f [worst_slack -scene $corner -max]]"
  puts "slack hold $corner [format %.4f [worst_slack -scene $corner -min]]"
}
puts "antenna [check_antennas]"
