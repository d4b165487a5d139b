.subckt bias VIN VOUT VSS IBIAS in_range pb_hv pb_lv

* REFERENCE DIODE AND COPIES
XN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=8u      $ 0.47 V at 1.2 nA, tt
XN1 pb_hv IBIAS VSS VSS sg13_hv_nmos w=1u l=8u
XN2 pb_lv IBIAS VSS VSS sg13_hv_nmos w=1u l=8u      $ hv, so no lv leakage at ff_hot
XP1 pb_hv pb_hv VIN VIN sg13_hv_pmos w=1u l=8u
XP2 pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u

* LINE CAPACITORS
* The PMOS lines are held to their own rails, so each follows its rail at start-up and the
* charge of a switching neighbour moves it by millivolts only. At 1.2 nA a line settles
* in about 30 us a picofarad. IBIAS carries no switch and has the pad's 1 pF, so it keeps
* only its wire.
XCph pb_hv VIN cap_cmim w=25.8u l=25.8u              $ 1 pF
* V_OUT slews at 90 mV/us after a load step, and 1.2 nA cannot move the line that fast,
* so the line is held to V_OUT to keep every copy's V_SG.
XCpl pb_lv VOUT cap_cmim w=11.5u l=11.5u             $ 200 fF
CIB IBIAS VSS 50f                                  $ wire
Cph pb_hv VSS 50f                                  $ wire
Cpl pb_lv VSS 50f                                  $ wire

* PRE-CHARGE
* 1.2 nA alone needs several hundred us to lift the pad and the lines to V_GS. While
* in_range is low a mirror adds about 20 nA to IBIAS. A pb_hv copy 16 times the line's own
* diode feeds the mirror's PMOS diode from the other side, so the pre-charge falls to zero
* once the lines carry about 1 nA, and a drop-out with settled lines adds almost nothing.
* Only the small switch in the reference branch moves with in_range, and the mirror's
* gate swings by its V_GS alone, so no switch charge reaches IBIAS. The branch is limited
* by a long PMOS with a fixed gate, because an rhigh resistor there, swinging by VIN at
* each edge, stopped ngspice with timestep too small.
XPS ps in_range VIN VIN sg13_hv_pmos w=0.3u l=0.45u   $ on while out of range
XPR pg VSS ps VIN sg13_hv_pmos w=0.3u l=20u          $ gate fixed at VSS, about 1 uA at 3 V
XPD pg pg VSS VSS sg13_hv_nmos w=3u l=1u
XPM pd pg VSS VSS sg13_hv_nmos w=0.3u l=6u           $ sixtieth of the reference
XPK pd pb_hv VIN VIN sg13_hv_pmos w=16u l=8u ng=2    $ 16 times XP1
XPP pd pd VIN VIN sg13_hv_pmos w=1u l=1u
XPO IBIAS pd VIN VIN sg13_hv_pmos w=1u l=1u

.ends bias
