# Divided and gated clocks on the built tree, then the repair that the
# clock tree step skipped
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
