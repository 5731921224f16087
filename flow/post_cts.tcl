# REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(KRIVCO_SDC)
repair_timing_helper
detailed_placement
