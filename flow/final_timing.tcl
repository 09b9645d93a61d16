# Final timing and electrical checks of tr_control at one corner
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)

# The SDC goes in before the SPEF, because a load set after the parasitics is timed wrongly
# until they are read again.
set ::clock_tree_built 1
source $::env(TR_CONTROL_SDC)
read_spef $::env(FINAL_SPEF)

if { ![check_setup -verbose] } {
  error "the constraints leave paths unclocked or unconstrained"
}
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violations: [sta::max_slew_violation_count]"
puts "max capacitance violations: [sta::max_capacitance_violation_count]"
puts "max fanout violations: [sta::max_fanout_violation_count]"

if { $::env(CORNER_NAME) eq "slow" } {
  report_design_area
  report_cell_usage
  check_antennas -report_file $::env(ANTENNA_REPORT)
}
