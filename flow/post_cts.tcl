# timing repair with the clock tree built, which the SDC propagates
set ::clock_tree_built 1
source $::env(CODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
