# Port budgets against the built tree
set ::clock_tree_built 1
source $::env(TR_CONTROL_SDC)
estimate_parasitics -placement

repair_timing_helper

if { [catch { detailed_placement } message] } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
