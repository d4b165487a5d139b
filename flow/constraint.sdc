current_design clock_arbiter

# CLOCKS
# The fast ring reaches 2.74 MHz at its fastest block-bench case, so it is
# timed at 4 MHz. COMP2 cannot fire faster than its delay plus its release,
# and the shortest hold-off of boost_timer is near 200 ns, so expired is
# timed at twice that rate.
set ring_period    250.0
set event_period   250.0
set expired_period 100.0

create_clock -name clk_ring  -period $ring_period    [get_ports {in[2]}]
create_clock -name pfm_event -period $event_period   [get_ports {in[3]}]
create_clock -name expired   -period $expired_period [get_ports {in[1]}]

# The three come from separate analog blocks with no phase relation. Every
# crossing is built to tolerate that (parity of one toggle bit a domain), so
# paths between them are not timed.
set_clock_groups -asynchronous -group clk_ring -group pfm_event -group expired

# RESET
# in_range from COMP1 is asynchronous to every clock. At its release each
# register's next state equals its reset state (pfm_mode waits for released,
# and every other register is held by pfm_mode), so recovery is not timed.
set_false_path -from [get_ports {in[4]}]

# GUARD
# over is asynchronous to every clock and only enables toggles. A change that
# meets an edge is taken at that edge or at the next one, and either is
# allowed, so it is not timed.
set_false_path -from [get_ports {in[0]}]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The mux from clk_ring or the parity to clk_arb lies inside the loop's 30 ns
# between COMP2 and a switch edge.
set_max_delay 5.0 -from [get_ports {in[1] in[2] in[3]}] -to [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
