# Timing repair once the clock tree is built

set ::clock_tree_built 1
source $::env(CORVALE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
