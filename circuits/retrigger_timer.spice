* retrigger_timer: expired rises once the stages have held one state for about 4 C V_T / (I_B + I_ADP)
.subckt retrigger_timer VOUT VSS g1 g2 pb_lv gate expired

* RAMP CURRENTS
XB1 ramp1 pb_lv VOUT VOUT sg13_lv_pmos w=2.5u l=2u  $ quarter of COMP2's 40 I_B floor
XA1 ramp1 gate VOUT VOUT sg13_lv_pmos w=2u l=2u  $ quarter of the LCM source, w=8u l=2u
XB2 ramp2 pb_lv VOUT VOUT sg13_lv_pmos w=2.5u l=2u
XA2 ramp2 gate VOUT VOUT sg13_lv_pmos w=2u l=2u

* RAMPS
XS1 ramp1 g1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ hv, leaks well under the 0.3 nA ramp at ff_hot
XS2 ramp2 g2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XC1 ramp1 VSS cap_cmim w=3.6u l=3.6u  $ 20 fF, 3 us at 20 nA of tail
XC2 ramp2 VSS cap_cmim w=3.6u l=3.6u

* THRESHOLD
* The NOR's pull-downs are hv, because the gate leakage of a long lv NMOS at ff_hot exceeds the
* 0.3 nA ramp current and parks the ramp near the threshold with the crowbar current flowing.
* The PMOS stay short, because running swings the channel of XP2 by VOUT at a reset and couples
* that charge into ramp 2.
XP1 mid ramp1 VOUT VOUT sg13_lv_pmos w=0.15u l=2u
XP2 running ramp2 mid VOUT sg13_lv_pmos w=0.15u l=2u
XN1 running ramp1 VSS VSS sg13_hv_nmos w=0.3u l=1u  $ hv, threshold near 0.6 V
XN2 running ramp2 VSS VSS sg13_hv_nmos w=0.3u l=1u
XP3 expired running VOUT VOUT sg13_lv_pmos w=0.15u l=0.5u  $ small input, so running rises within 20 ns of a reset
XN3 expired running VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ hv, switch under 50 nA
.ends retrigger_timer
