* power path: nonoverlap, four gate drivers and both power stages into a held VOUT
.include $ROOT/circuits/power_stage.spice
.include $ROOT/circuits/gate_driver.spice
.include $ROOT/circuits/nonoverlap.spice
.include $ROOT/circuits/decap.spice

.param vout=1.0 period=800n
.param vcap_a={(vdd-vout)/3} vcap_b={vout/2}
.option method=gear reltol=1e-4
.csparam vdd={vdd}

* SUPPLIES
VPWR vin 0 {vdd}
VDRV vdrv 0 {vdd}
VNOV vnov 0 {vdd}
VHOLD vhold 0 {vout}
RHOLD vhold vout 10
CLOAD vout 0 200p
XDECAP vout 0 decap
VMEAS vstage vout 0

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
RCLK clk_src clk 1k

* PHASES AND DRIVERS
XNOV vnov 0 clk ph1 ph1b ph2 ph2b nonoverlap
XG1 vdrv 0 ph1 g1 gate_driver
XG1B vdrv 0 ph1b g1b gate_driver
XG2 vdrv 0 ph2 g2 gate_driver
XG2B vdrv 0 ph2b g2b gate_driver
CLCM1 g1 0 10f  $ LCM switch gates
CLCM2 g2 0 10f  $ LCM switch gates

* STAGES
XA vin vstage 0 g1 g1b g2 power_stage
XB vin vstage 0 g2 g2b g1 power_stage

* START
* Stage A starts in phase b and stage B in phase a, each settled, to shorten the warm-up.
.ic v(xa.t1)={vout} v(xa.n12)={vout-vcap_b} v(xa.b2)=0 v(xa.t3)={vout} v(xa.b3)={vout-vcap_b}
+ v(xa.t4)={vout-vcap_b} v(xa.b4)=0 v(xa.t5)={vout} v(xa.n56)={vout-vcap_b} v(xa.b6)=0
.ic v(xb.t1)={vdd} v(xb.n12)={vdd-vcap_a} v(xb.b2)={vdd-2*vcap_a} v(xb.t3)={vdd-2*vcap_a}
+ v(xb.b3)={vout} v(xb.t4)={vdd} v(xb.b4)={vdd-vcap_a} v(xb.t5)={vdd-vcap_a}
+ v(xb.n56)={vdd-2*vcap_a} v(xb.b6)={vout}

.control
save i(vpwr) i(vdrv) i(vnov) i(vmeas) v(g1) v(g1b) v(g2) v(g2b) v(vout)
tran 1n 6.4u

* CHARGE OVER TWO PERIODS
let start = 4.6u
let stop = 6.2u
meas tran qo integ i(vmeas) from=4.6u to=6.2u
meas tran qp integ i(vpwr) from=4.6u to=6.2u
meas tran qd integ i(vdrv) from=4.6u to=6.2u
meas tran qn integ i(vnov) from=4.6u to=6.2u
meas tran qo_early integ i(vmeas) from=3.0u to=4.6u
let q_out_pc = qo / 4 * 1e12
let q_gate_pc = -qd / 4 * 1e12
let q_nov_pc = -qn / 4 * 1e12
let q_in_pc = -(qp + qd + qn) / 4 * 1e12
let q_out_early_pc = qo_early / 4 * 1e12
let eff_pct = 100 * 1.0 * q_out_pc / (vdd * q_in_pc)
* The ideal charge takes the nominal 50 pF, so it is 10 % off at the wcs and bcs corners.
let q_ideal_pc = 5 * 50 * (2 * vdd - 5 * 1.0) / 6
echo "q_out_pc = $&q_out_pc"
echo "q_out_early_pc = $&q_out_early_pc"
echo "q_ideal_pc = $&q_ideal_pc"
echo "q_in_pc = $&q_in_pc"
echo "q_gate_pc = $&q_gate_pc"
echo "q_nov_pc = $&q_nov_pc"
echo "eff_pct = $&eff_pct"

* DEAD TIMES
* Clock falls at 4.8 us (phase 1 to 2) and rises at 5.2 us (phase 2 to 1).
let lo = 0.1 * vdd
let hi = 0.9 * vdd
let t_g1_off = -1
let t_g2_on = -1
let t_g2_off = -1
let t_g1_on = -1
let t_g1b_on = -1
let t_g1b_off = -1
let t_g2b_on = -1
let t_g2b_off = -1
meas tran t_g1_off when v(g1)=$&lo fall=1 td=4.7u
meas tran t_g2_on when v(g2)=$&lo rise=1 td=4.7u
meas tran t_g1b_off when v(g1b)=$&hi rise=1 td=4.7u
meas tran t_g2b_on when v(g2b)=$&hi fall=1 td=4.7u
meas tran t_g2_off when v(g2)=$&lo fall=1 td=5.1u
meas tran t_g1_on when v(g1)=$&lo rise=1 td=5.1u
meas tran t_g2b_off when v(g2b)=$&hi rise=1 td=5.1u
meas tran t_g1b_on when v(g1b)=$&hi fall=1 td=5.1u
let d_g1_g2 = (t_g2_on - t_g1_off) * 1e9
let d_g1b_g2 = (t_g2_on - t_g1b_off) * 1e9
let d_g1_g2b = (t_g2b_on - t_g1_off) * 1e9
let d_g2_g1 = (t_g1_on - t_g2_off) * 1e9
let d_g2b_g1 = (t_g1_on - t_g2b_off) * 1e9
let d_g2_g1b = (t_g1b_on - t_g2_off) * 1e9
let dead = vector(6)
let dead[0] = d_g1_g2
let dead[1] = d_g1b_g2
let dead[2] = d_g1_g2b
let dead[3] = d_g2_g1
let dead[4] = d_g2b_g1
let dead[5] = d_g2_g1b
let dead_ns = vecmin(dead)
echo "d_g1_g2_ns = $&d_g1_g2"
echo "d_g1b_g2_ns = $&d_g1b_g2"
echo "d_g1_g2b_ns = $&d_g1_g2b"
echo "d_g2_g1_ns = $&d_g2_g1"
echo "d_g2b_g1_ns = $&d_g2b_g1"
echo "d_g2_g1b_ns = $&d_g2_g1b"
echo "dead_ns = $&dead_ns"

* EDGES
meas tran g1_rise trig v(g1) val=$&lo rise=1 td=5.1u targ v(g1) val=$&hi rise=1 td=5.1u
meas tran g1b_fall trig v(g1b) val=$&hi fall=1 td=5.1u targ v(g1b) val=$&lo fall=1 td=5.1u
let g1_rise_ns = g1_rise * 1e9
let g1b_fall_ns = g1b_fall * 1e9
echo "g1_rise_ns = $&g1_rise_ns"
echo "g1b_fall_ns = $&g1b_fall_ns"

* TIME POINTS
let points_per_toggle = length(time) / 16
echo "points_per_toggle = $&points_per_toggle"
.endc
.end
