# the flow's own repair after the tree is skipped, and the SDC is read again
# with the tree built so that this repair sees propagated clocks
set ::clock_tree_built 1
source $::env(LANE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
