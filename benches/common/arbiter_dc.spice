* ARBITER STAND-IN FOR THE STEADY-STATE PASS
* ngspice fails its operating point with the co-simulated arbiter's bridges in the circuit,
* so the first pass holds the arbiter's outputs at their PFM values (clk_sel high, ring_fast
* and clk_arb low) through the same buffers. Only the measured pass runs the real logic.
.subckt arbiter VOUT VSS clk_ring_lv in_range_lv pfm_event clk_arb ring_fast clk_sel expired over
Vsel a_clk_sel VSS 1.0
Vfast a_ring_fast VSS 0
Varb a_clk_arb VSS 0
Xsel VOUT VSS a_clk_sel clk_sel lv_buffer
Xfast VOUT VSS a_ring_fast ring_fast lv_buffer
Xarb VOUT VSS a_clk_arb clk_arb lv_buffer
.ends arbiter
