set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set out $::env(TIMING_OUT)

# ROUTED DESIGN AT ONE CORNER
foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# PATHS
report_checks -path_delay min_max -digits 3 > $out/${corner}_paths.rpt

# WORST SLACK
set report [open $out/$corner.rpt w]
puts $report "corner $corner"
close $report
report_worst_slack -max -digits 4 >> $out/$corner.rpt
report_worst_slack -min -digits 4 >> $out/$corner.rpt
