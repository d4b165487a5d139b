Model bench: standing currents of the converter with its clock held, then the fast ring
* ARBITER STAND-IN
* It comes ahead of the top cell, whose arbiter ngspice then ignores.
* The arbiter's outputs are held at their PFM values, and ring_fast is raised at 12 us, so
* the ring runs fast with the stages still.
.subckt arbiter VOUT VSS clk_ring_lv in_range_lv pfm_event clk_arb ring_fast clk_sel expired over
Vsel a_clk_sel VSS 1.0
Vfast a_ring_fast VSS PWL(0 0 12u 0 12.01u 1.0)
Varb a_clk_arb VSS 0
Xsel VOUT VSS a_clk_sel clk_sel lv_buffer
Xfast VOUT VSS a_ring_fast ring_fast lv_buffer
Xarb VOUT VSS a_clk_arb clk_arb lv_buffer
.ends arbiter
.include ../../circuits/saiflux.spice
.include ../common/fixture.spice
.include ../common/steady.spice

* V_OUT is held 10 mV above its trip by a source through the load meter, so COMP2 reports
* V_OUT high and every current from VIN and V_OUT is standing. The bench sets the steady
* state's vset to 1.01 V to match.
* The monitor's integrator has no clock, so monitor_dc holds its source at its value for the
* 10 uA start of the efficiency bench, and the bench takes the V_OUT current of that I_ADP
* out. At ss_cold the operating point failed with the source held near zero.
.param iload_start=10e-6
Vin_src vin_src 0 {vdd}
Vhold vload 0 {vset}

.include ../common/monitor_dc.spice

.control
set wr_singlescale
set wr_vecnames
save i(vin_meter) i(vload_meter) v(xdut.clk_ring) v(vin)
tran 5n 20u 0 20n
wrdata quiescent.txt i(vin_meter) i(vload_meter) v(xdut.clk_ring) v(vin)
.endc
.end
