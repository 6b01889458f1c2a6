# Timing repair on the built tree

# read the constraints again so that port delays count from the tree
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
