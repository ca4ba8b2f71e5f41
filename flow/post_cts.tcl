# Timing repair once the tree exists, so that port budgets and hold see the real clock latency.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
