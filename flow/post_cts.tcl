# timing repair after the clock tree, against the propagated clock
set ::clock_tree_built 1
source $::env(SINC3_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
