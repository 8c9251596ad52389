# After the clock tree: time with its real latencies (the SDC propagates the clock once
# ::clock_tree_built is set), repair setup and hold at both corners, legalise again.
set ::clock_tree_built 1
read_sdc $::env(PGA_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
