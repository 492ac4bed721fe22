# Port budgets follow the built tree, so read the constraints again before timing repair
set ::clock_tree_built 1
source $::env(ISHP_SDC_FILE)

repair_timing_helper
detailed_placement
