# the SDC again with the tree built, so that its clocks are propagated
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
