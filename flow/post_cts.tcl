# After the clock tree: the SDC again with the tree's clocks propagated, then the stock
# setup and hold repair at both corners, and legal placement.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
