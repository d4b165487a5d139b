Ring slow-to-fast switch at four phases of the slow cycle
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/ring_osc.spice
.include $ROOT/circuits/level_down.spice
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* SUPPLIES
Vbias vin_bias 0 {vdd}
Vring vin_ring 0 {vdd}
Vout vout 0 {vcore}

* BIAS
* IBIAS as in the converter, with the bias block in range, so the lines sit at I_B.
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p
Vbir bias_range 0 {vdd}
xbias vin_bias vout 0 ibias bias_range pb_hv pb_lv bias

* REQUESTS
* ring_fast_hv is asserted for 5 us four times, 140 us apart, so each request meets the slow
* ring at another phase.
Vrf rf_src 0 pwl(0 0 150u 0 150.005u {vdd} 155u {vdd} 155.005u 0 290u 0 290.005u {vdd} 295u {vdd}
+ 295.005u 0 430u 0 430.005u {vdd} 435u {vdd} 435.005u 0 570u 0 570.005u {vdd} 575u {vdd} 575.005u 0)
Rrf rf_src ring_fast_hv 10k
Crf ring_fast_hv 0 20f
Vir in_range 0 {vdd}

xring vin_ring 0 pb_hv in_range ring_fast_hv clk_ring ring_osc
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

* LOAD
xdown vout 0 clk_ring clk_ring_lv level_down
Cclk clk_ring 0 25f

.control
save v(clk_ring) v(ring_fast_hv) v(pb_hv) v(ibias) v(xring.nb) v(xring.pb)
tran 1n 580u 0 20n
let v50 = 0.5*vdd

* FIRST EDGE AFTER EACH REQUEST
meas tran r1 when v(ring_fast_hv)=$&v50 rise=1
meas tran r2 when v(ring_fast_hv)=$&v50 rise=2
meas tran r3 when v(ring_fast_hv)=$&v50 rise=3
meas tran r4 when v(ring_fast_hv)=$&v50 rise=4
meas tran e1 when v(clk_ring)=$&v50 cross=1 from=$&r1
meas tran e2 when v(clk_ring)=$&v50 cross=1 from=$&r2
meas tran e3 when v(clk_ring)=$&v50 cross=1 from=$&r3
meas tran e4 when v(clk_ring)=$&v50 cross=1 from=$&r4
meas tran f1 when v(clk_ring)=$&v50 cross=5 from=$&r1
meas tran f2 when v(clk_ring)=$&v50 cross=5 from=$&r2
meas tran f3 when v(clk_ring)=$&v50 cross=5 from=$&r3
meas tran f4 when v(clk_ring)=$&v50 cross=5 from=$&r4
compose delays values e1-r1 e2-r2 e3-r3 e4-r4
compose periods values f1-e1 f2-e2 f3-e3 f4-e4
let switch_us = vecmax(delays)*1e6
let switch_min_us = vecmin(delays)*1e6
let fast_period_max_us = vecmax(periods)/2*1e6

* LINES THROUGH THE REQUESTS
meas tran ph0 find v(pb_hv) at=149u
meas tran ph_min min v(pb_hv) from=149u to=580u
meas tran ph_max max v(pb_hv) from=149u to=580u
meas tran ib_min min v(ibias) from=149u to=580u
meas tran ib_max max v(ibias) from=149u to=580u
let pb_hv_span_mv = (ph_max - ph_min)*1e3
meas tran nb_slow find v(xring.nb) at=149u
meas tran nb_fast find v(xring.nb) at=154u
let nb90 = nb_fast*0.9 + nb_slow*0.1
meas tran nb_half when v(xring.nb)=$&nb90 cross=1 from=$&r1
meas tran pb_slow find v(xring.pb) at=149u
meas tran pb_fast find v(xring.pb) at=154u
let nb_step_mv = (nb_fast - nb_slow)*1e3
let pb_step_mv = (pb_fast - pb_slow)*1e3
let nb_settle_us = (nb_half - r1)*1e6
let ibias_span_mv = (ib_max - ib_min)*1e3

let ok = (r2 gt r1) & (r3 gt r2) & (r4 gt r3) & (e1 gt r1) & (e4 gt r4) & (f4 gt e4) & (e1 lt r2) & (e2 lt r3) & (e3 lt r4)
echo measures_found = $&ok
echo switch_us = $&switch_us
echo switch_min_us = $&switch_min_us
echo fast_period_max_us = $&fast_period_max_us
echo pb_hv_span_mv = $&pb_hv_span_mv
echo ibias_span_mv = $&ibias_span_mv
echo nb_step_mv = $&nb_step_mv
echo pb_step_mv = $&pb_step_mv
echo nb_90pct_us = $&nb_settle_us
.endc
.end
