source [file join [file dirname [info script]] corner.tcl]

# ACTIVITY
# At 100 uA and VIN 3.0 V the stages toggle at about 2.3 MHz, with one COMP2
# edge and one expiry a toggle. The ring is taken at its fast tt rate
# (2.47 MHz) throughout, although in PFM it runs fast only while COMP2
# reports V_OUT low. in_range stays high and over stays low.
create_clock -name clk_ring  -period 405.0 [get_ports {in[2]}]
create_clock -name pfm_event -period 435.0 [get_ports {in[3]}]
create_clock -name expired   -period 435.0 [get_ports {in[1]}]
set_clock_groups -asynchronous -group clk_ring -group pfm_event -group expired
set_propagated_clock [all_clocks]
set_power_activity -input_ports [get_ports {in[4]}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {in[0]}] -activity 0 -duty 0

set report [open $::env(POWER_REPORT) w]
puts $report "library $::env(LIB_FILE)"
puts $report "activity clk_ring 2.47 MHz, pfm_event 2.3 MHz, expired 2.3 MHz, in_range and over static"
set total [sta::design_power [sta::cmd_scene]]
puts $report "internal_w [lindex $total 0]"
puts $report "switching_w [lindex $total 1]"
puts $report "leakage_w [lindex $total 2]"
puts $report "total_w [lindex $total 3]"
close $report

report_power
