# Port delays are read again once the tree is built, then timing is repaired on the propagated clock.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
