# Divided and gated clocks on the built tree, then the repair that the
# clock tree step skipped
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement
# bank_ctrl alone is routed for its power figure only. Its count outputs
# carry clocks as data, and repair_timing stopped on them with signal 11.
if {$::env(DESIGN_NAME) ne "bank_ctrl"} {
  repair_timing_helper
}
detailed_placement
check_placement -verbose
