COMP2 delay and release with 20 nA, 1 uA and 6.6 uA of I_ADP on its floor
.include $ROOT/circuits/comp2.spice
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VVOUT VOUT 0 {vcore}
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p

* REFERENCE
VREF ref_src 0 0.4
RREF ref_src VREF1 1Meg
CREF VREF1 0 2p

* TAP STEPS
* Each tap sits 20 mV above VREF1, drops to 10 mV below it, then returns to 20 mV above.
VTAP1 tap1_src 0 PWL(0 0.42 20u 0.42 20.01u 0.39 120u 0.39 120.01u 0.42 220u 0.42)
RTAP1 tap1_src tap1 10k
CTAP1 tap1 0 10p
VTAP2 tap2_src 0 PWL(0 0.42 2u 0.42 2.01u 0.39 4u 0.39 4.01u 0.42 6u 0.42)
RTAP2 tap2_src tap2 10k
CTAP2 tap2 0 10p
VTAP3 tap3_src 0 PWL(0 0.42 2u 0.42 2.01u 0.39 4u 0.39 4.01u 0.42 6u 0.42)
RTAP3 tap3_src tap3 10k
CTAP3 tap3 0 10p

* DEVICES UNDER TEST
* The tail source stands in for I_ADP, and each output drives an lv buffer input.
I20n VOUT tail1 18.8n
X20n VOUT 0 VREF1 tap1 tail1 pb_lv out1 comp2
XP1 buf1 out1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN1 buf1 out1 0 0 sg13_lv_nmos w=0.15u l=0.13u
C1 out1 0 10f
I1u VOUT tail2 0.9988u
X1u VOUT 0 VREF1 tap2 tail2 pb_lv out2 comp2
XP2 buf2 out2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN2 buf2 out2 0 0 sg13_lv_nmos w=0.15u l=0.13u
C2 out2 0 10f
* The largest tail is 5.6 uA from the monitor at its 5 MHz source current with the slew copy
* fully on (X at 0.1 V, tt and ff_hot), and about 1 uA more from the boost.
I6u6 VOUT tail3 6.6u
X6u6 VOUT 0 VREF1 tap3 tail3 pb_lv out3 comp2
XP3 buf3 out3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN3 buf3 out3 0 0 sg13_lv_nmos w=0.15u l=0.13u
C3 out3 0 10f

.control
save v(out1) v(out2) v(out3) v(tap1) v(tap2) v(tap3) v(VREF1) i(VVOUT) v(x6u6.d1) v(x6u6.d2) v(tail3)
tran 10n 220u
let half = v(vout)/2
meas tran t_in1 WHEN v(tap1)=0.4 FALL=1
meas tran t_out1 WHEN v(out1)=0.5 RISE=1
meas tran t_in1r WHEN v(tap1)=0.4 RISE=1
meas tran t_out1r WHEN v(out1)=0.5 FALL=1
meas tran t_in2 WHEN v(tap2)=0.4 FALL=1
meas tran t_out2 WHEN v(out2)=0.5 RISE=1
meas tran t_in2r WHEN v(tap2)=0.4 RISE=1
meas tran t_out2r WHEN v(out2)=0.5 FALL=1
meas tran t_in3 WHEN v(tap3)=0.4 FALL=1
meas tran t_out3 WHEN v(out3)=0.5 RISE=1
meas tran t_in3r WHEN v(tap3)=0.4 RISE=1
meas tran t_out3r WHEN v(out3)=0.5 FALL=1
let delay_20n_us = (t_out1 - t_in1)*1e6
let release_20n_us = (t_out1r - t_in1r)*1e6
let delay_1u_ns = (t_out2 - t_in2)*1e9
let release_1u_ns = (t_out2r - t_in2r)*1e9
print delay_20n_us release_20n_us delay_1u_ns release_1u_ns
let delay_6u6_ns = (t_out3 - t_in3)*1e9
let release_6u6_ns = (t_out3r - t_in3r)*1e9
print delay_6u6_ns release_6u6_ns
meas tran vout_min_1 MIN v(out1) FROM=5u TO=19u
meas tran vout_max_2 MAX v(out2) FROM=0.5u TO=1.9u
meas tran vout_max_3 MAX v(out3) FROM=0.5u TO=1.9u
meas tran vout_min_3 MIN v(out3) FROM=3u TO=3.9u
meas tran d1_3 FIND v(x6u6.d1) AT=1.9u
meas tran d2_3 FIND v(x6u6.d2) AT=1.9u
meas tran tail_3 FIND v(tail3) AT=1.9u
.endc
.end
