# Power of the routed bank_ctrl at the typical corner, with the logic bench's activity
read_liberty $::env(TYPICAL_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)

read_vcd -scope $::env(VCD_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 4
