LCM accuracy and step response of the sense core at one clock rate
.include $ROOT/circuits/sense_core.spice
.option method=gear reltol=1e-4
.param fclk=1e6
.param period={1/fclk}
.param dead={10n + 0.02/fclk}
.param tedge=5n
.param nsettle=40
.param nstep=60
.param tstep={nsettle/fclk}
.param tstop={(nsettle+nstep)/fclk}

* SUPPLIES AND BIAS
VVIN VIN 0 {vdd}
VVOUT VOUT 0 {vcore}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p

* REFERENCES
VREF1 ref1_src 0 0.4
RREF1 ref1_src VREF1 1Meg
CREF1 VREF1 0 2p
VREF2 ref2_src 0 PWL(0 0.3 {tstep} 0.3 {tstep+1u} 0.31)
RREF2 ref2_src VREF2 1Meg
CREF2 VREF2 0 2p

* TAP ABOVE VREF1
VTAP tap_src 0 0.42
RTAP tap_src tap_a 10k
CTAP tap_a 0 10p

* CLOCK PHASES
VG1 g1_src 0 PULSE(0 {vdd} {dead} {tedge} {tedge} {period/2-dead-tedge} {period})
RG1 g1_src g1 1k
VG2 g2_src 0 PULSE(0 {vdd} {period/2+dead} {tedge} {tedge} {period/2-dead-tedge} {period})
RG2 g2_src g2 1k

* DEVICE UNDER TEST
* VAMM is the ammeter between the monitor's output and the comparator's tail.
XDUT VOUT 0 VREF1 VREF2 tap_a pb_lv g1 g2 iadp tail pfm_event sense_core
VAMM iadp tail 0
CEVENT pfm_event 0 10f

* START AT THE OPERATING POINT
* The operating point sees the switched load as its mean current, drawn from X by a source that turns
* off after 1 ns, so the loop starts near its steady state at every clock rate.
IINIT xdut.xlcm.x 0 PWL(0 {fclk*2.5p*0.3} 1n 0)

* C_L CALIBRATION
* A copy of C_L is driven by one 1 V triangle, and C = charge / voltage in the measurement.
VCAL cal 0 PWL(0 0 2u 1 4u 0)
XCAL cal 0 cap_cmim w=40.8u l=40.8u

.tran {period/400} {tstop}

.control
set wr_singlescale
set wr_vecnames
save i(VAMM) v(g1) v(VREF2) v(cal) i(VCAL) v(xdut.xlcm.x) v(xdut.gate)
run
let iadp = i(VAMM)
let g1 = v(g1)
let ref2 = v(VREF2)
let cal_v = v(cal)
let cal_i = -i(VCAL)
let x = v(xdut.xlcm.x)
let gate = v(xdut.gate)
wrdata lcm.txt iadp g1 ref2 cal_v cal_i x gate
.endc
.end
