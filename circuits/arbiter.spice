.subckt arbiter VOUT VSS clk_ring_lv in_range_lv pfm_event clk_arb ring_fast clk_sel expired over

* BRIDGES AND LOGIC
.model arbiter_in adc_bridge(in_low=0.35 in_high=0.65 rise_delay=1n fall_delay=1n)
.model arbiter_out dac_bridge(out_low=0 out_high=1.0 out_undef=0.5 input_load=1p t_rise=3n t_fall=3n)
.model arbiter_logic d_cosim simulation="$ROOT/build/cosim/clock_arbiter.so"

* Verilator keeps one vector a side, most significant bit first.
Ain [in_range_lv pfm_event clk_ring_lv expired over] [d_in_range d_pfm_event d_clk_ring d_expired d_over] arbiter_in
Alogic [d_in_range d_pfm_event d_clk_ring d_expired d_over] [d_clk_sel d_ring_fast d_clk_arb] arbiter_logic
Aout [d_clk_sel d_ring_fast d_clk_arb] [a_clk_sel a_ring_fast a_clk_arb] arbiter_out

* OUTPUT BUFFERS
Xsel VOUT VSS a_clk_sel clk_sel lv_buffer
Xfast VOUT VSS a_ring_fast ring_fast lv_buffer
Xarb VOUT VSS a_clk_arb clk_arb lv_buffer

.ends arbiter
