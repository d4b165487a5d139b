Retrigger timer delay and supply current at 1.2 nA, 20 nA and 1.8 uA of tail
.include $ROOT/circuits/retrigger_timer.spice
.option method=gear reltol=1e-4

* SUPPLIES
* Each timer has its own VOUT source, and the bias diodes sit on a separate one.
VBIAS vbias 0 {vcore}
VOUT1 vout1 0 {vcore}
VOUT2 vout2 0 {vcore}
VOUT3 vout3 0 {vcore}

* BIAS
* Every timer has its own bias diodes, so one timer's edges do not reach another. The 0.5 pF on
* pb_lv stands for the gates of the other I_B copies and the wire, the 8.33 pF on the gate for the
* LCM's compensation capacitor. The tail equivalent is I_B plus the current of the LCM source.
XMB1 pb1 pb1 vbias vbias sg13_lv_pmos w=1u l=8u
IB1 pb1 0 1.2n
CB1 pb1 0 0.5p
XMB2 pb2 pb2 vbias vbias sg13_lv_pmos w=1u l=8u
IB2 pb2 0 1.2n
CB2 pb2 0 0.5p
XMB3 pb3 pb3 vbias vbias sg13_lv_pmos w=1u l=8u
IB3 pb3 0 1.2n
CB3 pb3 0 0.5p
XMG1 gate1 gate1 vbias vbias sg13_lv_pmos w=8u l=2u
CG1 gate1 0 8.33p
XMG2 gate2 gate2 vbias vbias sg13_lv_pmos w=8u l=2u
IG2 gate2 0 18.8n
CG2 gate2 0 8.33p
XMG3 gate3 gate3 vbias vbias sg13_lv_pmos w=8u l=2u
IG3 gate3 0 1.7988u
CG3 gate3 0 8.33p

* PHASES
* Non-overlapping 0/VIN lines with 10 ns of dead time, one toggle every half period.
.param half1=250u half2=10u half3=0.5u dead=10n edge=5n
VG11 g11_src 0 PULSE(0 {vdd} {dead} {edge} {edge} {half1-dead-edge} {2*half1})
VG21 g21_src 0 PULSE(0 {vdd} {half1+dead} {edge} {edge} {half1-dead-edge} {2*half1})
VG12 g12_src 0 PULSE(0 {vdd} {dead} {edge} {edge} {half2-dead-edge} {2*half2})
VG22 g22_src 0 PULSE(0 {vdd} {half2+dead} {edge} {edge} {half2-dead-edge} {2*half2})
VG13 g13_src 0 PULSE(0 {vdd} {dead} {edge} {edge} {half3-dead-edge} {2*half3})
VG23 g23_src 0 PULSE(0 {vdd} {half3+dead} {edge} {edge} {half3-dead-edge} {2*half3})
RG11 g11_src g11 1k
RG21 g21_src g21 1k
RG12 g12_src g12 1k
RG22 g22_src g22 1k
RG13 g13_src g13 1k
RG23 g23_src g23 1k

* DEVICES UNDER TEST
* expired runs to the arbiter's input bridge, which loads it with its wire only.
XT1 vout1 0 g11 g21 pb1 gate1 expired1 retrigger_timer
XT2 vout2 0 g12 g22 pb2 gate2 expired2 retrigger_timer
XT3 vout3 0 g13 g23 pb3 gate3 expired3 retrigger_timer
CE1 expired1 0 10f  $ wire
CE2 expired2 0 10f  $ wire
CE3 expired3 0 10f  $ wire

.control
save v(g11) v(g21) v(g12) v(g22) v(g13) v(g23) v(expired1) v(expired2) v(expired3)
+ i(VOUT1) i(VOUT2) i(VOUT3) v(vout1)
tran 10n 1000u 0 20n

* One cycle a timer, late in the run: g1 rises and resets ramp 1, ramp 2 runs out, then the same for g2.
* A timer that has not run out before the next toggle leaves expired low at the window's start,
* and then the window check below fails.
meas tran g1_1 WHEN v(g11)=1.4 RISE=2
meas tran fall1_1 WHEN v(expired1)=0.48 FALL=1 TD=499u
meas tran rise1_1 WHEN v(expired1)=0.48 RISE=1 TD=499u
meas tran g2_1 WHEN v(g21)=1.4 RISE=2
meas tran fall2_1 WHEN v(expired1)=0.48 FALL=1 TD=749u
meas tran rise2_1 WHEN v(expired1)=0.48 RISE=1 TD=749u
meas tran g1_2 WHEN v(g12)=1.4 RISE=1 TD=899u
meas tran fall1_2 WHEN v(expired2)=0.48 FALL=1 TD=899u
meas tran rise1_2 WHEN v(expired2)=0.48 RISE=1 TD=899u
meas tran g2_2 WHEN v(g22)=1.4 RISE=1 TD=899u
meas tran fall2_2 WHEN v(expired2)=0.48 FALL=1 TD=909u
meas tran rise2_2 WHEN v(expired2)=0.48 RISE=1 TD=909u
meas tran g1_3 WHEN v(g13)=1.4 RISE=1 TD=899u
meas tran fall1_3 WHEN v(expired3)=0.48 FALL=1 TD=899u
meas tran rise1_3 WHEN v(expired3)=0.48 RISE=1 TD=899u
meas tran g2_3 WHEN v(g23)=1.4 RISE=1 TD=899u
meas tran fall2_3 WHEN v(expired3)=0.48 FALL=1 TD=899.4u
meas tran rise2_3 WHEN v(expired3)=0.48 RISE=1 TD=899.4u

* TIMES
let ok_1 = (fall1_1 gt g1_1) * (rise1_1 gt fall1_1) * (rise1_1 lt 749u) * (fall2_1 gt g2_1) * (rise2_1 gt fall2_1)
let ok_2 = (fall1_2 gt g1_2) * (rise1_2 gt fall1_2) * (rise1_2 lt 909u) * (fall2_2 gt g2_2) * (rise2_2 gt fall2_2) * (rise2_2 lt 919u)
let ok_3 = (fall1_3 gt g1_3) * (rise1_3 gt fall1_3) * (rise1_3 lt 899.5u) * (fall2_3 gt g2_3) * (rise2_3 gt fall2_3) * (rise2_3 lt 900u)
let delay_us_1n2 = (rise1_1 - g1_1 + rise2_1 - g2_1)/2*1e6
let delay_us_20n = (rise1_2 - g1_2 + rise2_2 - g2_2)/2*1e6
let delay_ns_1u8 = (rise1_3 - g1_3 + rise2_3 - g2_3)/2*1e9
let reset_ns_1n2 = ((fall1_1 - g1_1) + (fall2_1 - g2_1))/2*1e9
let reset_ns_1u8 = ((fall1_3 - g1_3) + (fall2_3 - g2_3))/2*1e9
let delay_spread_pct_20n = abs(rise1_2 - g1_2 - rise2_2 + g2_2)/(rise1_2 - g1_2 + rise2_2 - g2_2)*200
print ok_1 ok_2 ok_3 delay_us_1n2 delay_us_20n delay_ns_1u8 reset_ns_1n2 reset_ns_1u8 delay_spread_pct_20n

* SUPPLY CURRENT
* Averaged over whole cycles, 500 us to 1000 us, toggling every 250 us, 10 us and 0.5 us.
meas tran iq_1 AVG i(VOUT1) FROM=500u TO=1000u
meas tran iq_2 AVG i(VOUT2) FROM=500u TO=1000u
meas tran iq_3 AVG i(VOUT3) FROM=500u TO=1000u
let ivout_na_1n2 = -iq_1*1e9
let ivout_na_20n = -iq_2*1e9
let ivout_na_1u8 = -iq_3*1e9
print ivout_na_1n2 ivout_na_20n ivout_na_1u8

* CHARGE A TOGGLE
* The quiet window lies late in a half period, after expired has risen. The mean above the quiet
* level is charged to the toggles (reset, ramp and NOR crowbar).
meas tran quiet_1 AVG i(VOUT1) FROM=700u TO=749u
meas tran quiet_2 AVG i(VOUT2) FROM=906u TO=909.9u
let quiet_na_1n2 = -quiet_1*1e9
let quiet_na_20n = -quiet_2*1e9
let toggle_pc_1n2 = (quiet_1 - iq_1)*250u*1e12
let toggle_pc_20n = (quiet_2 - iq_2)*10u*1e12
print quiet_na_1n2 quiet_na_20n toggle_pc_1n2 toggle_pc_20n
.endc
.end
