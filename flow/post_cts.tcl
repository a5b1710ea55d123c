# port delays count from the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
read_sdc $::env(CLORAIL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after repair failed: $message"
}
check_placement -verbose
estimate_parasitics -placement
