# Timing repair on the built tree

# read the constraints again so that port budgets count the tree's latency
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
