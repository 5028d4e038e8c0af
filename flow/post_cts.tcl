# Timing repair after the clock tree

# Re-read the constraints so that port delays refer to the built tree
set ::clock_tree_built 1
source $::env(CELBAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
