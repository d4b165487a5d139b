Divider ratio, current and step following
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/comp2.spice
.option method=gear reltol=1e-4

* SUPPLY WITH A 20 MV DROP AT 100 US
VVOUT VOUT 0 PWL(0 {vcore} 100u {vcore} 100.01u {vcore-0.02})
VDIV VOUT div_top 0
XDIV div_top 0 tap_a tap_b divider

* LOADS
* tap_a drives COMP2 at a 75 nA tail, and tap_b an estimate of COMP1's hv input.
XMB pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
IB pb_lv 0 1.2n
RB pb_lv 0 1G
CB pb_lv 0 1p
VREF ref_src 0 0.4
RREF ref_src VREF1 1Meg
CREF VREF1 0 2p
ITAIL VOUT tail 74n
XCMP VOUT 0 VREF1 tap_a tail pb_lv out comp2
COUT out 0 10f
CLB tap_b 0 50f

.control
save v(tap_a) v(tap_b) v(vout) i(VDIV)
tran 1n 110u
meas tran va FIND v(tap_a) AT=95u
meas tran vb FIND v(tap_b) AT=95u
meas tran vo FIND v(vout) AT=95u
meas tran idiv FIND i(VDIV) AT=95u
meas tran va_after FIND v(tap_a) AT=100.11u
meas tran vo_after FIND v(vout) AT=100.11u
let ratio_a = va/vo
let ratio_b = vb/vo
let idiv_na = idiv*1e9
let tap_a_lag_mv = (va_after - 0.4*vo_after)*1e3
print ratio_a ratio_b idiv_na tap_a_lag_mv
.endc
.end
