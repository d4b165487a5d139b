COMP2 edges and hysteresis on a slow ramp with 20 nA and 1 uA of I_ADP on its floor
.include $ROOT/circuits/comp2.spice
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VVOUT VOUT 0 {vcore}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p

* REFERENCES
* Each comparator has its own 1 MOhm reference, so neither sees the other's kickback.
VREF ref_src 0 0.4
RREF1 ref_src ref1 1Meg
CREF1 ref1 0 2p
RREF2 ref_src ref2 1Meg
CREF2 ref2 0 2p

* TAP RAMP
* 30 mV down and back at 60 uV/us, as in the offset bench.
VTAP tap_src 0 PWL(0 0.415 20u 0.415 520u 0.385 540u 0.385 1040u 0.415)
RTAP1 tap_src tap1 10k
CTAP1 tap1 0 10p
RTAP2 tap_src tap2 10k
CTAP2 tap2 0 10p

* DEVICES UNDER TEST
I20n VOUT tail1 18.8n
X20n VOUT 0 ref1 tap1 tail1 pb_lv out1 comp2
XP1 buf1 out1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN1 buf1 out1 0 0 sg13_lv_nmos w=0.15u l=0.13u
C1 out1 0 10f
I1u VOUT tail2 0.9988u
X1u VOUT 0 ref2 tap2 tail2 pb_lv out2 comp2
XP2 buf2 out2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN2 buf2 out2 0 0 sg13_lv_nmos w=0.15u l=0.13u
C2 out2 0 10f

.control
save v(out1) v(out2) v(tap1) v(tap2) v(ref1) v(ref2)
tran 20n 1040u

* EDGE COUNT
* A failed measure leaves its vector at zero, so each count is the number of edges found, up to four.
let rise1_1 = 0
let rise1_2 = 0
let rise1_3 = 0
let rise1_4 = 0
let fall1_1 = 0
let fall1_2 = 0
let fall1_3 = 0
let fall1_4 = 0
let rise2_1 = 0
let rise2_2 = 0
let rise2_3 = 0
let rise2_4 = 0
let fall2_1 = 0
let fall2_2 = 0
let fall2_3 = 0
let fall2_4 = 0
meas tran rise1_1 WHEN v(out1)=0.5 RISE=1
meas tran rise1_2 WHEN v(out1)=0.5 RISE=2
meas tran rise1_3 WHEN v(out1)=0.5 RISE=3
meas tran rise1_4 WHEN v(out1)=0.5 RISE=4
meas tran fall1_1 WHEN v(out1)=0.5 FALL=1
meas tran fall1_2 WHEN v(out1)=0.5 FALL=2
meas tran fall1_3 WHEN v(out1)=0.5 FALL=3
meas tran fall1_4 WHEN v(out1)=0.5 FALL=4
meas tran rise2_1 WHEN v(out2)=0.5 RISE=1
meas tran rise2_2 WHEN v(out2)=0.5 RISE=2
meas tran rise2_3 WHEN v(out2)=0.5 RISE=3
meas tran rise2_4 WHEN v(out2)=0.5 RISE=4
meas tran fall2_1 WHEN v(out2)=0.5 FALL=1
meas tran fall2_2 WHEN v(out2)=0.5 FALL=2
meas tran fall2_3 WHEN v(out2)=0.5 FALL=3
meas tran fall2_4 WHEN v(out2)=0.5 FALL=4
let rises_20n = (rise1_1 gt 0) + (rise1_2 gt 0) + (rise1_3 gt 0) + (rise1_4 gt 0)
let falls_20n = (fall1_1 gt 0) + (fall1_2 gt 0) + (fall1_3 gt 0) + (fall1_4 gt 0)
let rises_1u = (rise2_1 gt 0) + (rise2_2 gt 0) + (rise2_3 gt 0) + (rise2_4 gt 0)
let falls_1u = (fall2_1 gt 0) + (fall2_2 gt 0) + (fall2_3 gt 0) + (fall2_4 gt 0)
print rises_20n falls_20n rises_1u falls_1u

* TRIP POINTS
* Tap against its own reference at the first edge of each sense, so the 60 uV/us ramp adds
* under 0.1 mV at 20 nA.
if rise1_1 gt 0 & fall1_1 gt 0 & rise2_1 gt 0 & fall2_1 gt 0
  meas tran tap1_rise FIND v(tap1) AT=rise1_1
  meas tran ref1_rise FIND v(ref1) AT=rise1_1
  meas tran tap1_fall FIND v(tap1) AT=fall1_1
  meas tran ref1_fall FIND v(ref1) AT=fall1_1
  meas tran tap2_rise FIND v(tap2) AT=rise2_1
  meas tran ref2_rise FIND v(ref2) AT=rise2_1
  meas tran tap2_fall FIND v(tap2) AT=fall2_1
  meas tran ref2_fall FIND v(ref2) AT=fall2_1
  let trip_20n_mv = (tap1_rise - ref1_rise)*1e3
  let release_20n_mv = (tap1_fall - ref1_fall)*1e3
  let hysteresis_20n_mv = release_20n_mv - trip_20n_mv
  let trip_1u_mv = (tap2_rise - ref2_rise)*1e3
  let release_1u_mv = (tap2_fall - ref2_fall)*1e3
  let hysteresis_1u_mv = release_1u_mv - trip_1u_mv
  print trip_20n_mv release_20n_mv hysteresis_20n_mv trip_1u_mv release_1u_mv hysteresis_1u_mv
else
  echo "comp2_hysteresis: an output never switched"
end
.endc
.end
