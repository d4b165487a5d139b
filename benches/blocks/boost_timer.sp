boost_timer block bench: boost current and length, hold-off and charge a toggle
.include $ROOT/circuits/boost_timer.spice
.option method=gear reltol=1e-4
.csparam vcore={vcore}

* SUPPLY AND TAIL
* COMP2's tail node sits near V_REF1 plus the input pair's V_SG.
Vout vout 0 {vcore}

* BIAS
* IBIAS as in the converter, on the bias block's reference diode
Iib 0 ibias 1.2n
Rib ibias 0 20G
Cib ibias 0 1p
XN0 ibias ibias 0 0 sg13_hv_nmos w=1u l=8u
Vtail tail 0 0.8

* CLOCK
* Toggles 20 us apart, then a burst 0.3 us apart as after a load step
Vclk clk_src 0 pwl(0 0 20u 0 20.003u {vcore} 40u {vcore} 40.003u 0
+ 60u 0 60.003u {vcore} 60.3u {vcore} 60.303u 0 60.6u 0 60.603u {vcore} 60.9u {vcore} 60.903u 0 100u 0)
Rclk clk_src clk 1k
Cclk clk 0 5f

xdut vout 0 ibias clk tail expired boost_timer
Cexp expired 0 10f  $ wire

.control
save v(ibias) v(xdut.pl) v(clk) v(expired) i(vtail) i(vout) v(xdut.boost)
tran 1n 100u 0 10n
let vh = 0.5*vcore

* ONE TOGGLE
meas tran t_edge when v(clk)=$&vh rise=1
meas tran t_exp_fall when v(expired)=$&vh fall=1 from=$&t_edge
meas tran t_exp_rise when v(expired)=$&vh rise=1 from=$&t_edge
meas tran t_boost_fall when v(xdut.boost)=$&vh fall=1 from=$&t_edge
meas tran i_boost max i(vtail) from=$&t_edge to=$&t_boost_fall
meas tran q_tail integ i(vtail) from=19u to=39u
meas tran q_vout integ i(vout) from=19u to=39u
meas tran i_quiet avg i(vout) from=35u to=39u
meas tran ib_min min v(ibias) from=19u to=62u
meas tran ib_max max v(ibias) from=19u to=62u
meas tran pl_min min v(xdut.pl) from=19u to=62u
meas tran pl_max max v(xdut.pl) from=19u to=62u
let holdoff_ns = (t_exp_rise - t_edge)*1e9
let boost_us = (t_boost_fall - t_edge)*1e6
let boost_ua = i_boost*1e6
let tail_pc = q_tail*1e12
let vout_pc_per_toggle = -(q_vout - i_quiet*20u)*1e12
let quiet_na = -i_quiet*1e9
let ibias_span_mv = (ib_max - ib_min)*1e3
let line_span_mv = (pl_max - pl_min)*1e3

* BURST
meas tran t_b1 when v(clk)=$&vh fall=2
meas tran t_b2 when v(clk)=$&vh rise=3
meas tran t_exp_b when v(expired)=$&vh rise=1 from=$&t_b2
meas tran t_boost_end when v(xdut.boost)=$&vh fall=1 from=$&t_b1
meas tran i_burst min i(vtail) from=60u to=61u
let burst_holdoff_ns = (t_exp_b - t_b2)*1e9
let burst_boost_end_us = (t_boost_end - t_b2)*1e6
let burst_min_ua = i_burst*1e6
meas tran i_steady avg i(vtail) from=60.1u to=60.9u
let burst_tail_ua = i_steady*1e6

let ok = (t_exp_rise gt t_exp_fall) & (t_boost_fall gt t_edge) & (t_exp_b gt t_b2) & (t_boost_end gt t_b2)
echo measures_found = $&ok
echo holdoff_ns = $&holdoff_ns
echo boost_us = $&boost_us
echo boost_ua = $&boost_ua
echo tail_pc = $&tail_pc
echo vout_pc_per_toggle = $&vout_pc_per_toggle
echo quiet_na = $&quiet_na
echo ibias_span_mv = $&ibias_span_mv
echo line_span_mv = $&line_span_mv
echo burst_holdoff_ns = $&burst_holdoff_ns
echo burst_boost_end_us = $&burst_boost_end_us
echo burst_min_ua = $&burst_min_ua
echo burst_tail_ua = $&burst_tail_ua
.endc
.end
