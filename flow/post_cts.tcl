# port delays count from the mean clock arrival, which exists only now
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
