read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
read_liberty $::env(LIB_FILE)
read_db $::env(RESULTS)/6_final.odb

# NAMES
# The tree builder names its buffers and nets after the clock ports, for
# example clkbuf_0_in[1], and OpenSTA cannot find such names again in the
# SPEF, so their parasitics were dropped. Brackets outside the ports are
# renamed before extraction.
set plain [list "\\\[" _ "\\\]" _ "\[" _ "\]" _]
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match {*\[*} $name]} {
    $inst rename [string map $plain $name]
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] == 0 && [string match {*\[*} $name]} {
    $net rename [string map $plain $name]
  }
}

# PARASITICS
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
write_spef $::env(SPEF)
read_spef $::env(SPEF)

read_sdc $::env(ARBITER_SDC)
set_propagated_clock [all_clocks]

# REPORT
set report [open $::env(REPORT) w]
puts $report "library $::env(LIB_FILE)"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "setup_violations [sta::endpoint_violation_count max]"
puts $report "hold_violations [sta::endpoint_violation_count min]"
close $report

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
