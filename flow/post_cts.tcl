# SDC_FILE is no longer set at this stage, so the path comes under a name of its own.
set ::clock_tree_built 1
source $::env(LOFIC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
