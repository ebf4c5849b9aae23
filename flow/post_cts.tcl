# timing repair with the port budgets after the tree
set ::clock_tree_built 1
source $::env(TAUHEAT_SDC)

# The loads were set again, so the estimate is made again as well.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
