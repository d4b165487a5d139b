arbiter block bench: reset, hand-over, PFM toggle, retrigger, watchdog and guard
.include $ROOT/circuits/lv_buffer.spice
.include $ROOT/circuits/arbiter.spice
.option method=gear reltol=1e-4

* SUPPLY
Vout vout 0 {vcore}

* STIMULI
* A 2 MHz ring clock. in_range rises at 4 us. pfm_event falls at 8 us (hand-over),
* pulses at 12 us (one toggle), stays high from 16 to 19 us (retriggers), then
* stays low so the watchdog fires. A second reset at 40 us with pfm_event stuck
* high must keep RING until pfm_event falls at 50 us. expired drops after the
* toggle at 16 us and returns at 17.45 us, so the retriggers wait for it and then
* come on every ring edge. over is high from 44.5 to 47 us, while COMP2 stuck high keeps
* the arbiter in RING, so the ring toggles nothing in that window.
Vclk clk_src 0 pulse(0 {vcore} 0.1u 5n 5n 0.245u 0.5u)
Rclk clk_src clk_ring_lv 10k
Vir ir_src 0 pwl(0 0 4u 0 4.005u {vcore} 40u {vcore} 40.005u 0 42u 0 42.005u {vcore})
Rir ir_src in_range_lv 10k
Vpf pf_src 0 pwl(0 {vcore} 8u {vcore} 8.005u 0 12u 0 12.005u {vcore} 12.2u {vcore} 12.205u 0
+ 16.03u 0 16.035u {vcore} 19u {vcore} 19.005u 0 39u 0 39.005u {vcore} 50u {vcore} 50.005u 0)
Rpf pf_src pfm_event 10k
Vexp exp_src 0 pwl(0 {vcore} 16.05u {vcore} 16.055u 0 17.45u 0 17.455u {vcore})
Rexp exp_src expired 10k
Vover over_src 0 pwl(0 0 44.5u 0 44.505u {vcore} 47u {vcore} 47.005u 0)
Rover over_src over 10k
Cin1 clk_ring_lv 0 5f
Cin2 in_range_lv 0 5f
Cin3 pfm_event 0 5f
Cin4 expired 0 5f
Cin5 over 0 5f

xarb vout 0 clk_ring_lv in_range_lv pfm_event clk_arb ring_fast clk_sel expired over arbiter

* LOADS
* level_up input and the ring enable's level shifter, as lv inverters
xl1 la clk_arb vout vout sg13_lv_pmos w=0.6u l=0.13u
xl2 la clk_arb 0 0 sg13_lv_nmos w=0.3u l=0.13u
xl3 lb ring_fast vout vout sg13_lv_pmos w=0.6u l=0.13u
xl4 lb ring_fast 0 0 sg13_lv_nmos w=0.3u l=0.13u
xl5 lc clk_sel vout vout sg13_lv_pmos w=0.6u l=0.13u
xl6 lc clk_sel 0 0 sg13_lv_nmos w=0.3u l=0.13u

.control
save v(clk_arb) v(clk_sel) v(ring_fast) v(clk_ring_lv) v(pfm_event) v(in_range_lv) v(expired) v(over)
tran 1n 56u 0 5n
linearize v(clk_arb) v(clk_sel) v(ring_fast)
let arb = v(clk_arb) gt 0.5
let sel = v(clk_sel) gt 0.5
let fast = v(ring_fast) gt 0.5
let n = length(arb)
let edge = abs(arb[1,n-1] - arb[0,n-2])
let t = time[1,n-1]
let reset_sel = vecmax(sel * (time lt 4u))
let reset_fast = vecmin(fast + (time gt 4u))
let ring_edges = mean(edge * (t gt 4.5u) * (t lt 8u)) * length(edge)
let handover_edges = mean(edge * (t gt 8u) * (t lt 12u)) * length(edge)
let single_edges = mean(edge * (t gt 12u) * (t lt 16u)) * length(edge)
let held_off_edges = mean(edge * (t gt 16u) * (t lt 17.45u)) * length(edge)
let retrigger_edges = mean(edge * (t gt 17.45u) * (t lt 19.3u)) * length(edge)
let stuck_sel = vecmax(sel * (time gt 42.5u) * (time lt 50u))
let before_guard_edges = mean(edge * (t gt 42.5u) * (t lt 44.5u)) * length(edge)
let guard_edges = mean(edge * (t gt 44.5u) * (t lt 47u)) * length(edge)
let after_guard_edges = mean(edge * (t gt 47u) * (t lt 49u)) * length(edge)
echo reset_clk_sel = $&reset_sel
echo reset_ring_fast_min = $&reset_fast
echo ring_edges_4to8us = $&ring_edges
echo handover_edges_8to12us = $&handover_edges
echo single_event_edges = $&single_edges
echo held_off_edges_16to17p45us = $&held_off_edges
echo retrigger_edges_17p45to19p3us = $&retrigger_edges
echo stuck_high_clk_sel = $&stuck_sel
echo ring_edges_42p5to44p5us = $&before_guard_edges
echo guard_edges_44p5to47us = $&guard_edges
echo ring_edges_47to49us = $&after_guard_edges
meas tran t_handover when v(clk_sel)=0.5 rise=1
meas tran t_first_retrigger when v(clk_arb)=0.5 cross=2 td=16u
meas tran t_watchdog when v(clk_sel)=0.5 fall=1
meas tran t_reentry when v(clk_sel)=0.5 rise=2
meas tran t_after_stuck when v(clk_sel)=0.5 rise=3
.endc
.end
