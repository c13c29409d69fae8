# Timing repair once the tree is built

# The SDC propagates the clocks once the tree stands.
set ::clock_tree_built 1
source $::env(KAOMUL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
