# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(VELKICK_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
