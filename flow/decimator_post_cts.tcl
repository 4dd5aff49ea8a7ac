# The port delays count from the clock's mean arrival at the registers, which exists only once
# the tree is built, so the constraints are read again before timing is repaired.
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
