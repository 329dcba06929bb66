# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
