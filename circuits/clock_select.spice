.subckt clock_select VIN VSS in_range clk_ring clk_arb_hv clk

* SELECT
XN0 sel_b in_range VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP0 sel_b in_range VIN VIN sg13_hv_pmos w=0.6u l=0.4u

* TRANSMISSION GATES
XN1 clk_arb_hv in_range mux VSS sg13_hv_nmos w=0.45u l=0.45u
XP1 clk_arb_hv sel_b mux VIN sg13_hv_pmos w=1u l=0.4u
XN2 clk_ring sel_b mux VSS sg13_hv_nmos w=0.45u l=0.45u
XP2 clk_ring in_range mux VIN sg13_hv_pmos w=1u l=0.4u

* BUFFER
XN3 mux_b mux VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP3 mux_b mux VIN VIN sg13_hv_pmos w=1u l=0.4u
XN4 clk mux_b VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP4 clk mux_b VIN VIN sg13_hv_pmos w=1u l=0.4u
CW clk VSS 20f  $ wire
.ends clock_select
