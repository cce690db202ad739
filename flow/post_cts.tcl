# Read the constraints again with the tree built, so that repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
