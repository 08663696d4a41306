# one corner loaded at a time, as sign-off times it
set results $::env(FLOW_RESULTS)

foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db [file join $results 6_final.odb]
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
# The fanout count crashed OpenROAD (signal 11) until this report had run.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
check_antennas
