range_edge block bench: COMP1 response, bias lines and ring rate through every in_range edge
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/comp1.spice
.include $ROOT/circuits/ring_osc.spice
.include $ROOT/circuits/level_down.spice
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* SUPPLIES
Vin vin 0 {vdd}
Vload vin_load 0 {vdd}

* V_OUT AND TAP_B
* V_OUT steps to 20 mV beyond each threshold (0.86 V out, 0.92 V in), then ramps slowly
* through both at 2 mV/us.
Vout vout 0 pwl(0 0.95 20u 0.95 20.01u 0.86 60u 0.86 60.01u 0.92 120u 0.92 120.01u 0.95
+ 140u 0.95 190u 0.85 200u 0.85 250u 0.95 300u 0.95)
Etap tap_b 0 vout 0 {4/9}

* REFERENCES
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p
Vref vref_src 0 0.4
Rref vref_src vref1 1Meg
Cref vref1 0 2p

* CONTROLS
Vrf rf_src 0 0
Rrf rf_src ring_fast_hv 10k

xbias vin vout 0 ibias in_range pb_hv pb_lv bias
xcomp1 vin 0 vref1 tap_b pb_hv in_range comp1
xring vin 0 pb_hv in_range ring_fast_hv clk_ring ring_osc

* LOADS
* clock_select and the level shifter on in_range and clk_ring, and a pb_lv copy
xdr vout 0 in_range in_range_lv level_down
xdc vout 0 clk_ring clk_ring_lv level_down
xsp sel in_range vin_load vin_load sg13_hv_pmos w=1u l=0.4u
xsn sel in_range 0 0 sg13_hv_nmos w=0.45u l=0.45u
xl1 lvd pb_lv vout vout sg13_lv_pmos w=10u l=2u
Vlvd lvd 0 0
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0 v(in_range)={vdd}

.control
save v(vout) v(in_range) v(ibias) v(pb_hv) v(pb_lv) v(clk_ring) v(xring.nb) v(xring.pb) i(vin) i(vlvd)
tran 2n 300u 0 50n
let vh = 0.5*vdd

* RESPONSE TO 20 MV
meas tran t_out when v(in_range)=$&vh fall=1 from=20u
meas tran t_in when v(in_range)=$&vh rise=1 from=60u
let out_delay_us = (t_out - 20.01u)*1e6
let in_delay_us = (t_in - 60.01u)*1e6

* THRESHOLDS ON A SLOW RAMP
meas tran t_down when v(in_range)=$&vh fall=1 from=140u
meas tran t_up when v(in_range)=$&vh rise=1 from=200u
meas tran vth_out_v find v(vout) at=$&t_down
meas tran vth_in_v find v(vout) at=$&t_up

* LINES THROUGH THE EDGES
* Each line against its value just before the edge, over the 10 us after it
meas tran ib0 find v(ibias) at=19u
meas tran ph0 find v(pb_hv) at=19u
meas tran pl0 find v(pb_lv) at=19u
meas tran ib_max max v(ibias) from=20u to=30u
meas tran ph_min min v(pb_hv) from=20u to=30u
meas tran ph_max max v(pb_hv) from=20u to=30u
meas tran ib1 find v(ibias) at=59u
meas tran ph1 find v(pb_hv) at=59u
meas tran ib_min_in min v(ibias) from=60u to=70u
meas tran ib_max_in max v(ibias) from=60u to=70u
meas tran ph_min_in min v(pb_hv) from=60u to=70u
meas tran ph_max_in max v(pb_hv) from=60u to=70u
meas tran ph_end find v(pb_hv) at=119u
meas tran ib_end find v(ibias) at=119u
let vsg_lv = v(vout) - v(pb_lv)
meas tran pl_min min vsg_lv from=20u to=120u
meas tran pl_max max vsg_lv from=20u to=120u
let ibias_rise_out_mv = (ib_max - ib0)*1e3
let pb_hv_step_out_mv = (ph_min - ph0)*1e3
let ibias_span_in_mv = (ib_max_in - ib_min_in)*1e3
let pb_hv_span_in_mv = (ph_max_in - ph_min_in)*1e3
let pb_hv_after_in_mv = (ph_end - ph0)*1e3
let ibias_after_in_mv = (ib_end - ib0)*1e3
let pb_lv_vsg_span_mv = (pl_max - pl_min)*1e3

* RING RATE
* Fast while out of range, then the first whole slow cycle after the in_range edge
meas tran tf1 when v(clk_ring)=$&vh rise=2 from=$&t_out
meas tran tf2 when v(clk_ring)=$&vh rise=7 from=$&t_out
meas tran tf3 when v(clk_ring)=$&vh rise=1 from=50u
meas tran tf4 when v(clk_ring)=$&vh rise=6 from=50u
meas tran ts1 when v(clk_ring)=$&vh rise=1 from=$&t_in
meas tran ts2 when v(clk_ring)=$&vh rise=2 from=$&t_in
let fast_start_mhz = 5/(tf2 - tf1)/1e6
let fast_end_mhz = 5/(tf4 - tf3)/1e6
let first_slow_period_us = (ts2 - ts1)*1e6
let first_edge_after_in_us = (ts1 - t_in)*1e6

meas tran iin avg i(vin) from=100u to=119u
let iin_na = -iin*1e9

let ok = (t_out gt 20u) & (t_in gt 60u) & (t_down gt 140u) & (t_up gt 200u) & (tf2 gt tf1) & (tf4 gt tf3) & (ts2 gt ts1)
echo measures_found = $&ok
echo out_delay_us = $&out_delay_us
echo in_delay_us = $&in_delay_us
echo vth_out_v = $&vth_out_v
echo vth_in_v = $&vth_in_v
echo ibias_rise_out_mv = $&ibias_rise_out_mv
echo pb_hv_step_out_mv = $&pb_hv_step_out_mv
echo ibias_span_in_mv = $&ibias_span_in_mv
echo pb_hv_span_in_mv = $&pb_hv_span_in_mv
echo pb_hv_after_in_mv = $&pb_hv_after_in_mv
echo ibias_after_in_mv = $&ibias_after_in_mv
echo pb_lv_vsg_span_mv = $&pb_lv_vsg_span_mv
echo fast_start_mhz = $&fast_start_mhz
echo fast_end_mhz = $&fast_end_mhz
echo first_edge_after_in_us = $&first_edge_after_in_us
echo first_slow_period_us = $&first_slow_period_us
echo iin_in_range_na = $&iin_na
.endc
.end
