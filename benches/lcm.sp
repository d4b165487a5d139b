LCM accuracy and step response of the sense core at one clock rate
.include $ROOT/circuits/sense_core.spice
.option method=gear reltol=1e-4 rshunt=1e13
* rshunt gives the switched-capacitor nodes a DC path, without which the operating point fails at
* ss_cold. At 0.1 pS it moves under 0.1 fC a cycle into vn at 10 kHz.
.param fclk=1e6
.param period={1/fclk}
.param dead={10n + 0.02/fclk}
.param tedge=5n
* The loop starts within about 2.5 % of its final current and settles in about 50 cycles up to
* 1 MHz and in 150 to 410 cycles at 5 MHz (extracted core), slowest at ss_cold, where the source
* and its copy run near triode. Both sides of the step are therefore longer at 5 MHz. The
* measurement refuses a run that still drifts before the step or that holds fewer than five
* settling times after it.
.param nsettle={fclk > 2e6 ? 500 : 200}
.param nstep={fclk > 2e6 ? 2600 : 1200}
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
* off after 1 ns, so the loop starts near its steady state at every clock rate. C_L follows the
* corner's MIM capacitance per area, 1.5 fF/um2 at typical, which moves it by 10 %.
IINIT xdut.xlcm.x 0 PWL(0 {fclk*2.5p*0.3*cap_carea/1.5e-15} 1n 0)
* The integrator's nodes sa, sb and vn have no DC path while both phases are low. For the operating
* point only, the plates are tied to X and vcs and vn is held at vcm + X - V_REF2, so the OTA
* sets vi for that mean current.
BTIEN xdut.xlcm.vn 0 I=(v(xdut.xlcm.vn)-v(xdut.xlcm.vcm)-v(xdut.xlcm.x)+v(VREF2))*1m*(time < 1n ? 1 : 0)
BTIEA xdut.xlcm.sa xdut.xlcm.x I=(v(xdut.xlcm.sa)-v(xdut.xlcm.x))*1m*(time < 1n ? 1 : 0)
BTIEB xdut.xlcm.sb xdut.xlcm.vcs I=(v(xdut.xlcm.sb)-v(xdut.xlcm.vcs))*1m*(time < 1n ? 1 : 0)
* The source's V_SG guess is 0.32 V at 180 nA and 90 mV a decade at tt, as in the whole-converter
* start, and only steers Newton. Without the corner's C_L in it Newton failed at ss_cold and
* 10 kHz, and the transient fallback started I_ADP at 300 nA.
.param vsg_guess={0.32 + 1.7*(1.0 - vcore) + 0.09*log10(fclk*0.75p*cap_carea/1.5e-15/180n)}
.nodeset v(xdut.xlcm.x)=0.3 v(xdut.xlcm.sa)=0.3 v(xdut.gate)={vcore - vsg_guess}
+ v(xdut.xlcm.vi)={0.31 + 0.08*log10(fclk/1e4)} v(xdut.xlcm.vcm)=0.15 v(xdut.xlcm.vn)=0.15 v(xdut.xlcm.sb)=0.15

* C_L CALIBRATION
* A copy of C_L is driven by one 1 V triangle, and C = charge / voltage in the measurement.
VCAL cal 0 PWL(0 0 2u 1 4u 0)
XCAL cal 0 cap_cmim w=40.8u l=40.8u

* ngspice caps its step at the .tran step, so this sets the points a cycle. Up to 1 MHz the
* cycle means at period/400 wander by up to 7 % of the step after it has settled, and at
* period/100 they stay within 1 % at 10 and 100 kHz. At 5 MHz period/200 was refused by the
* measurement at ss_cold (design notes, Sense path).
.param steps={fclk < 2e6 ? 100 : 400}
.tran {period/steps} {tstop}

.control
set wr_singlescale
set wr_vecnames
save i(VAMM) v(g1) v(ref2_src) v(cal) i(VCAL) v(xdut.xlcm.x) v(xdut.gate) v(xdut.xlcm.vi) v(xdut.xlcm.bo)
run
let iadp = i(VAMM)
let g1 = v(g1)
let ref2 = v(ref2_src)
let cal_v = v(cal)
let cal_i = -i(VCAL)
let x = v(xdut.xlcm.x)
let gate = v(xdut.gate)
let vi = v(xdut.xlcm.vi)
let boost = v(xdut.xlcm.bo)
wrdata lcm.txt iadp g1 ref2 cal_v cal_i x gate vi boost
.endc
.end
