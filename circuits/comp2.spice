* comp2: PFM comparator, out high when V(inp) > V(inn)
.subckt comp2 VOUT VSS inp inn tail pb_lv out

* TAIL
* The floor of 40 I_B keeps COMP2 deciding within about 0.5 us at light load, so the first
* decision after a 1 to 100 uA step comes before V_OUT has fallen 50 mV. It costs about 50 nA
* from V_OUT, 20 nA at the input.
XM0 tail pb_lv VOUT VOUT sg13_lv_pmos w=10u l=2u  $ about 40 I_B, I_ADP joins on tail

* INPUT PAIR
* Fingers stay at 10 um or less because single wide lv fingers show a raised V_SG in the kit's models.
XM1 d1 inn tail VOUT sg13_lv_pmos w=40u l=1u ng=4  $ W/L 40 keeps 0.1 V across the tail at VOUT 0.88 V
XM2 d2 inp tail VOUT sg13_lv_pmos w=40u l=1u ng=4  $ 40 um2, 0.35 mV sigma

* NMOS LOADS AND MIRRORS
XM3 d1 d1 VSS VSS sg13_lv_nmos w=0.6u l=18u  $ W/L 1/30, 10.8 um2 for offset
XM4 d2 d2 VSS VSS sg13_lv_nmos w=0.6u l=18u
XM5 n2 d1 VSS VSS sg13_lv_nmos w=0.4u l=12u  $ W/L 1/30, smaller than the loads for the delay at 1 uA
XM6 p1 d2 VSS VSS sg13_lv_nmos w=0.4u l=12u

* PMOS MIRROR
XM7 p1 p1 VOUT VOUT sg13_lv_pmos w=2u l=2u  $ 4 um2, small for the delay at 1 uA
XM8 n2 p1 VOUT VOUT sg13_lv_pmos w=1.85u l=2u  $ with XM8H, W/L 1 like XM7

* CURRENT-LIMITED INVERTER
* The pull-down is limited by a copy of the d2 line, which carries the tail only while n2 is high,
* so a slow n2 edge draws at most about the tail current through the inverter.
XM9 out n2 VOUT VOUT sg13_lv_pmos w=0.5u l=0.5u
XM10 out n2 lim VSS sg13_hv_nmos w=0.5u l=0.45u  $ hv, switch under 50 nA
XM11 lim d2 VSS VSS sg13_lv_nmos w=0.15u l=4.5u  $ W/L of XM4 at 0.7 um2, keeps d2 light for the delay at 1 uA

* HYSTERESIS
* XM8H carries 0.075 of the n2 pull-up and is switched off while out is high, so the release
* needs I(d2) > 1.08 I(d1). This stops the chatter from kickback through the reference impedance.
* The ramp bench gives 2.7 to 4.2 mV of input hysteresis at 20 nA and 1 uA over tt, ss_cold and
* ff_hot. At ff_hot the trip itself moves 1.6 mV (1 uA) and 3.4 mV (20 nA) lower, because the split
* mirror no longer matches XM7 there.
XM8H n2 p1 hys VOUT sg13_lv_pmos w=0.3u l=4u  $ W/L 0.075
XM14 hys out VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u  $ switch on the source side, off n2
.ends comp2
