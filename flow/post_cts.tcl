# timing repair on the built tree
source $::env(TROVA_PADDING_TCL)

set ::clock_tree_built 1
source $::env(TROVA_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  save_progress 4_1_error
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
estimate_parasitics -placement
