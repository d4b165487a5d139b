LCM response to a clock-rate step from the 1 uA rate to the 100 uA rate
.include $ROOT/circuits/lcm.spice
.option method=gear reltol=1e-4 rshunt=1e13
* rshunt gives the switched-capacitor nodes a DC path, without which the operating point fails at
* ss_cold. At 0.1 pS it moves under 0.1 fC a cycle into vn at 10 kHz.

* RATES
* 33 kHz and 2.8 MHz are the stages' rates at 1 and 100 uA with VIN at 2.9 V.
.param fslow=33e3 ffast=2.8e6
.param nslow=5
.param tstep={nslow/fslow}
.param hold=40u
.param tstop={tstep + 400u}
.param dslow={10n + 0.02/fslow} dfast={10n + 0.02/ffast} edge=5n
.csparam tstep={tstep} tstop={tstop} hold={hold} fslow={fslow} ffast={ffast}

* SUPPLIES AND BIAS
VVOUT VOUT 0 {vcore}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p
VREF2 ref2_src 0 0.3
RREF2 ref2_src VREF2 1Meg
CREF2 VREF2 0 2p

* LOAD ON IADP
* COMP2's tail node sits near 0.6 V, and VAMM measures the current into it.
VTAIL tail 0 0.6
VAMM iadp tail 0

* PHASES
* Five slow cycles end exactly at tstep, where the fast phases take over.
VG1S g1s 0 PULSE(0 {vdd} {dslow} {edge} {edge} {0.5/fslow-dslow-edge} {1/fslow})
VG2S g2s 0 PULSE(0 {vdd} {0.5/fslow+dslow} {edge} {edge} {0.5/fslow-dslow-edge} {1/fslow})
VG1F g1f 0 PULSE(0 {vdd} {tstep+dfast} {edge} {edge} {0.5/ffast-dfast-edge} {1/ffast})
VG2F g2f 0 PULSE(0 {vdd} {tstep+0.5/ffast+dfast} {edge} {edge} {0.5/ffast-dfast-edge} {1/ffast})
BG1 g1_src 0 V=(time < tstep ? v(g1s) : v(g1f))
BG2 g2_src 0 V=(time < tstep ? v(g2s) : v(g2f))
RG1 g1_src g1 1k
RG2 g2_src g2 1k

* DEVICE UNDER TEST
XDUT VOUT 0 VREF2 g1 g2 pb_lv iadp gate lcm
CG gate 0 10f  $ wire

* START AT THE SLOW RATE
* As in the lcm bench, the switched load is its mean current for the operating point, and the
* integrator's nodes are tied until 1 ns.
IINIT xdut.x 0 PWL(0 {fslow*2.5p*0.3} 1n 0)
BTIEN xdut.vn 0 I=(v(xdut.vn)-v(xdut.vcm)-v(xdut.x)+v(VREF2))*1m*(time < 1n ? 1 : 0)
BTIEA xdut.sa xdut.x I=(v(xdut.sa)-v(xdut.x))*1m*(time < 1n ? 1 : 0)
BTIEB xdut.sb xdut.vcs I=(v(xdut.sb)-v(xdut.vcs))*1m*(time < 1n ? 1 : 0)
.nodeset v(xdut.x)=0.3 v(xdut.sa)=0.3

* C_L CALIBRATION
VCAL cal 0 PWL(0 0 2u 1 4u 0)
XCAL cal 0 cap_cmim w=40.8u l=40.8u

.control
save i(VAMM) i(VCAL) v(cal) v(xdut.x) v(xdut.vi)
tran 1n $&tstop 0 5n

* C_L FROM THE CALIBRATION TRIANGLE
meas tran qcal INTEG i(VCAL) FROM=0 TO=2u
let cl_pf = abs(qcal)*1e12

* I_ADP BEFORE, AT THE END OF THE HOLD, AND AT THE END
let t_slow = tstep - 2/fslow
let t_hold = tstep + hold
let t_hold0 = t_hold - 2/ffast
let t_end0 = tstop - 20/ffast
meas tran islow AVG i(VAMM) FROM=$&t_slow TO=$&tstep
meas tran ihold AVG i(VAMM) FROM=$&t_hold0 TO=$&t_hold
meas tran iend AVG i(VAMM) FROM=$&t_end0 TO=$&tstop
meas tran xhold AVG v(xdut.x) FROM=$&t_hold0 TO=$&t_hold
let ideal = ffast*cl_pf*1e-12*0.3
let islow_na = islow*1e9
let ihold_na = ihold*1e9
let iend_na = iend*1e9
let ideal_na = ideal*1e9
let hold_of_end = ihold/iend
let hold_of_ideal = ihold/ideal
let end_of_ideal = iend/ideal
let x_hold_mv = xhold*1e3
print cl_pf islow_na ihold_na iend_na ideal_na hold_of_end hold_of_ideal end_of_ideal x_hold_mv
.endc
.end
