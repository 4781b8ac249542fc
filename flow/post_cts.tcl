# TIMING REPAIR AFTER THE TREE
# SDC_FILE is unset in this stage, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(EISLOCK_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
