# Timing repair against the built tree
# The stock CTS step repairs before the port budgets see the tree's latency, so it is skipped
# (SKIP_CTS_REPAIR_TIMING) and done here once the constraints are read again.
set ::clock_tree_built 1
source $::env(SRAM_TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
