.subckt bias VIN VOUT VSS IBIAS in_range pb_hv pb_lv

* REFERENCE DIODE AND COPIES
XN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=8u      $ 0.47 V at 1.2 nA, tt
XN1 pb_hv IBIAS VSS VSS sg13_hv_nmos w=1u l=8u
XN2 pb_lv IBIAS VSS VSS sg13_hv_nmos w=1u l=8u      $ hv, so no lv leakage at ff_hot
XP1 pb_hv pb_hv VIN VIN sg13_hv_pmos w=1u l=8u
XP2 pb_lv pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
CIB IBIAS VSS 50f                                  $ wire
Cph pb_hv VSS 50f                                  $ wire
Cpl pb_lv VSS 50f                                  $ wire
* V_OUT slews at 90 mV/us after a load step, and 1.2 nA cannot move the line that fast,
* so the line is held to V_OUT to keep every copy's V_SG.
XCpl pb_lv VOUT cap_cmim w=11.5u l=11.5u             $ 200 fF

* PRE-CHARGE
* 1.2 nA alone needs several hundred us to lift the pad and the gates to V_GS.
* While in_range is low this PMOS adds about 30 nA, so every copy runs about
* 25 times high until V_OUT first comes into range.
XPC IBIAS in_range VIN VIN sg13_hv_pmos w=0.3u l=800u  $ 28 to 35 nA over the corners

.ends bias
