# One Liberty corner on the routed brimdll_logic, parasitics from the flow's SPEF
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# The SDC sets the same 5 % derate; it is set again so that this run never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(TIMING_CORNER)"
report_units
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 2
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
