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

* PRE-CHARGE
* 1.2 nA alone needs hundreds of us to lift the pad and gates to V_GS, so a
* long PMOS stack adds tens of nA while in_range is low. A diode about 40 times
* wider shares the extra current, which keeps the copies near I_B meanwhile.
XPC1 pc1 in_range VIN VIN sg13_hv_pmos w=0.3u l=100u
XPC2 pc2 in_range pc1 VIN sg13_hv_pmos w=0.3u l=100u
XPC3 pc3 in_range pc2 VIN sg13_hv_pmos w=0.3u l=100u
XPC4 IBIAS in_range pc3 VIN sg13_hv_pmos w=0.3u l=100u
XNS IBIAS out_range share VSS sg13_hv_nmos w=1u l=0.45u
XNX share IBIAS VSS VSS sg13_hv_nmos w=10u l=2u    $ shares the pre-charge current

XPI out_range in_range VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XNI out_range in_range VSS VSS sg13_hv_nmos w=0.3u l=0.45u

.ends bias
