set corner $env(FLOW_CORNER)

read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_RESULTS)/6_final.odb
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics extracted by the flow's final step (OpenRCX), not estimated
read_spef $env(FLOW_RESULTS)/6_final.spef
puts "note: $corner library [file tail $env(FLOW_LIBERTY)], parasitics from the extracted 6_final.spef"

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -from [get_ports rst_n] -path_delay min_max -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# setup covers recovery and clock gating setup, hold covers removal and clock gating hold
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no constrained $name path at $corner"
  }
  puts [format "%s slack %.4f ns" $name $value]
}
puts [format "worst slack %.4f ns" [expr { min($setup, $hold) }]]
