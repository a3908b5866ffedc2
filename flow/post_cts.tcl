# Timing repair once the tree is built
set ::clock_tree_built 1
source $::env(ELLSI_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
