# One corner of the routed block, with the project's SDC
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# The loads that the SDC sets are timed only once the SPEF is read again
read_spef $::env(FINAL_SPEF)

set prefix $::env(TIMING_PREFIX)

sta::redirect_file_begin $prefix.check.rpt
check_setup -verbose
sta::redirect_file_end

# Every endpoint once, with the borrowing of each latch
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
  -digits 4 > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 \
  -digits 4 > $prefix.hold.rpt
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $prefix.worst_setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $prefix.worst_hold.rpt
report_clock_properties > $prefix.clocks.rpt

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "cells $cells"

if {$::env(CHECK_ANTENNAS)} {
  check_antennas -report_file $prefix.antennas.rpt
}
