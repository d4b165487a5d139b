boost_timer block bench: boost current and length, extension, hold-off and charge a toggle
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
* Toggles 20 us apart, a burst 0.3 us apart as after a load step, then the cases of COMP2:
* a light-load event (66 us), a light-load event of two toggles 0.47 us apart (70 us), a burst
* whose last toggle leaves COMP2 high until it rises again 1.15 us later (74 us), and one
* after which it stays low (80 us). A COMP2 rising edge toggles clk 10 ns later, as the
* arbiter does.
Vclk clk_src 0 pwl(0 0 20u 0 20.003u {vcore} 40u {vcore} 40.003u 0
+ 60u 0 60.003u {vcore} 60.3u {vcore} 60.303u 0 60.6u 0 60.603u {vcore} 60.9u {vcore} 60.903u 0
+ 66u 0 66.003u {vcore} 70u {vcore} 70.003u 0 70.47u 0 70.473u {vcore}
+ 74u {vcore} 74.003u 0 74.3u 0 74.303u {vcore} 74.6u {vcore} 74.603u 0 75.76u 0 75.763u {vcore}
+ 80u {vcore} 80.003u 0 80.3u 0 80.303u {vcore} 90u {vcore} 90.003u 0 100u 0)
Rclk clk_src clk 1k
Cclk clk 0 5f

* COMP2
* The resistor stands for COMP2's current-limited output stage, with the 25 fF of wire.
Vpfm pfm_src 0 pwl(0 0 65.97u 0 65.99u {vcore} 66.5u {vcore} 66.52u 0
+ 69.97u 0 69.99u {vcore} 70.62u {vcore} 70.64u 0
+ 73.97u 0 73.99u {vcore} 75.6u {vcore} 75.62u 0 75.73u 0 75.75u {vcore} 76.1u {vcore} 76.12u 0
+ 79.97u 0 79.99u {vcore} 81.4u {vcore} 81.42u 0 100u 0)
Rpfm pfm_src pfm_event 400k
Cpfm pfm_event 0 25f

xdut vout 0 ibias clk tail expired pfm_event boost_timer
Cexp expired 0 10f  $ wire

.control
save v(ibias) v(xdut.pl) v(clk) v(expired) i(vtail) i(vout) v(xdut.boost) v(xdut.timed) v(pfm_event)
tran 1n 100u 0 10n
let vh = 0.5*vcore

* ONE TOGGLE
meas tran t_edge when v(clk)=$&vh rise=1
meas tran t_exp_fall when v(expired)=$&vh fall=1 from=$&t_edge
meas tran t_exp_rise when v(expired)=$&vh rise=1 from=$&t_edge
meas tran t_boost_fall when v(xdut.boost)=$&vh fall=1 from=$&t_edge
meas tran i_boost max i(vtail) from=$&t_edge to=$&t_boost_fall
meas tran i_boost_mean avg i(vtail) from=$&t_edge to=$&t_boost_fall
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
let boost_mean_ua = i_boost_mean*1e6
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

* LIGHT-LOAD EVENTS
* COMP2 releases before timed ends, so the boost must end with timed.
meas tran t_light when v(clk)=$&vh cross=7
meas tran t_light_timed when v(xdut.timed)=$&vh fall=1 from=$&t_light
meas tran t_light_end when v(xdut.boost)=$&vh fall=1 from=$&t_light
let light_boost_us = (t_light_end - t_light)*1e6
let light_extension_ns = (t_light_end - t_light_timed)*1e9
meas tran t_double when v(clk)=$&vh cross=9
meas tran t_double_timed when v(xdut.timed)=$&vh fall=1 from=$&t_double
meas tran t_double_end when v(xdut.boost)=$&vh fall=1 from=$&t_double
let double_boost_us = (t_double_end - t_double)*1e6
let double_extension_ns = (t_double_end - t_double_timed)*1e9

* EXTENSION TO THE NEXT COMP2 EDGE
meas tran t_last when v(clk)=$&vh cross=12
meas tran t_next when v(clk)=$&vh cross=13
meas tran t_edge_timed when v(xdut.timed)=$&vh fall=1 from=$&t_last
meas tran t_edge_end when v(xdut.boost)=$&vh fall=1 from=$&t_last
meas tran edge_boost_min min v(xdut.boost) from=$&t_last to=$&t_next
let edge_extension_us = (t_next - t_edge_timed)*1e6
let edge_boost_after_next_us = (t_edge_end - t_next)*1e6
let edge_boost_min_v = edge_boost_min

* EXTENSION TO THE WINDOW'S END
meas tran t_lone when v(clk)=$&vh cross=15
meas tran t_lone_timed when v(xdut.timed)=$&vh fall=1 from=$&t_lone
meas tran t_lone_end when v(xdut.boost)=$&vh fall=1 from=$&t_lone
meas tran q_ext integ i(vout) from=$&t_lone_timed to=$&t_lone_end
let window_extension_us = (t_lone_end - t_lone_timed)*1e6
let window_boost_us = (t_lone_end - t_lone)*1e6
let extension_pc = -(q_ext - i_quiet*(t_lone_end - t_lone_timed))*1e12

* EXPIRED AT EVERY TOGGLE
* For each interval between toggles, the highest level of expired up to 5 ns past the next
* toggle and its time above V_OUT/2. A level between 10 and 90 % of V_OUT is a runt.
let edges = vector(16)
let k = 1
while k le 16
  meas tran t_k when v(clk)=$&vh cross=$&k
  let edges[k-1] = t_k
  let k = k + 1
end
let expired_min_high_v = 2*vcore
let expired_min_high_ns = 1e6
let runts = 0
let highs = 0
let k = 0
while k lt 15
  let t_from = edges[k] + 10n
  let t_to = edges[k+1] + 5n
  meas tran e_max max v(expired) from=$&t_from to=$&t_to
  if e_max gt 0.1*vcore
    let highs = highs + 1
    if e_max lt 0.9*vcore
      let runts = runts + 1
    end
    if e_max lt expired_min_high_v
      let expired_min_high_v = e_max
    end
    if e_max gt vh
      meas tran t_up when v(expired)=$&vh rise=1 from=$&t_from
      meas tran t_down when v(expired)=$&vh fall=1 from=$&t_up
      let high_ns = (t_down - t_up)*1e9
      let unfinished = (t_down gt t_to) | (t_down le t_up)
      if unfinished
        let runts = runts + 100
      end
      if high_ns lt expired_min_high_ns
        let expired_min_high_ns = high_ns
      end
    end
  end
  let k = k + 1
end
let expired_highs = highs
let expired_runts = runts

let ok = (t_exp_rise gt t_exp_fall) & (t_boost_fall gt t_edge) & (t_exp_b gt t_b2) & (t_boost_end gt t_b2)
let ok = ok & (t_light_end gt t_light) & (t_double_end gt t_double) & (t_edge_end gt t_next) & (t_lone_end gt t_lone)
let ok = ok & (expired_highs ge 6) & (edges[15] gt 89u)
echo measures_found = $&ok
echo holdoff_ns = $&holdoff_ns
echo boost_us = $&boost_us
echo boost_ua = $&boost_ua
echo boost_mean_ua = $&boost_mean_ua
echo tail_pc = $&tail_pc
echo vout_pc_per_toggle = $&vout_pc_per_toggle
echo quiet_na = $&quiet_na
echo ibias_span_mv = $&ibias_span_mv
echo line_span_mv = $&line_span_mv
echo burst_holdoff_ns = $&burst_holdoff_ns
echo burst_boost_end_us = $&burst_boost_end_us
echo burst_min_ua = $&burst_min_ua
echo burst_tail_ua = $&burst_tail_ua
echo light_boost_us = $&light_boost_us
echo light_extension_ns = $&light_extension_ns
echo double_boost_us = $&double_boost_us
echo double_extension_ns = $&double_extension_ns
echo edge_extension_us = $&edge_extension_us
echo edge_boost_min_v = $&edge_boost_min_v
echo edge_boost_after_next_us = $&edge_boost_after_next_us
echo window_extension_us = $&window_extension_us
echo window_boost_us = $&window_boost_us
echo extension_pc = $&extension_pc
echo expired_highs = $&expired_highs
echo expired_runts = $&expired_runts
echo expired_min_high_v = $&expired_min_high_v
echo expired_min_high_ns = $&expired_min_high_ns
.endc
.end
