COMP2 input offset from a slow tap_a ramp through VREF1
.include $ROOT/circuits/sense_core.spice
.option method=gear reltol=1e-4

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
VREF2 ref2_src 0 0.3
RREF2 ref2_src VREF2 1Meg
CREF2 VREF2 0 2p

* TAP RAMP
* 30 mV down and back up at 60 uV/us, so the comparator's delay shifts both trip points by under
* 0.1 mV and cancels in their mean.
VTAP tap_src 0 PWL(0 0.415 20u 0.415 520u 0.385 540u 0.385 1040u 0.415)
RTAP tap_src tap_a 10k
CTAP tap_a 0 10p

* FIXED TAIL
* The monitor is idle, with both phases low, and a 75 nA source stands in for I_ADP at 100 kHz.
VG1 g1 0 0
VG2 g2 0 0
XDUT VOUT 0 VREF1 VREF2 tap_a pb_lv g1 g2 iadp tail pfm_event sense_core
VAMM iadp tail 0
ITAIL VOUT tail 75n
CEVENT pfm_event 0 10f

.control
save v(tap_a) v(VREF1) v(pfm_event)
set wr_singlescale
set wr_vecnames
* A 200 ns step puts 12 uV of ramp between points, and the comparator's own edges set the step
* where it switches. At 20 ns the same sample read 0.001 mV apart at five times the cost.
tran 200n 1040u
* First crossing of each ramp. The release sits above the trip by COMP2's hysteresis, so the mean
* carries half of it (about 1.5 mV) and only the spread across samples is the offset.
meas tran t_rise WHEN v(pfm_event)=0.5 RISE=1 TD=20u
meas tran t_fall WHEN v(pfm_event)=0.5 FALL=1 TD=540u
if t_rise > 520e-6
  echo "comp2_offset: no trip on the falling ramp"
  quit 1
end
meas tran tap_rise FIND v(tap_a) AT=t_rise
meas tran tap_fall FIND v(tap_a) AT=t_fall
meas tran ref_mean AVG v(VREF1) FROM=20u TO=1040u
let offset_mv = ((tap_rise + tap_fall)/2 - ref_mean)*1e3
print offset_mv
wrdata offset.txt v(tap_a) v(pfm_event)
.endc
.end
