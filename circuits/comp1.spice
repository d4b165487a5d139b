.subckt comp1 VIN VSS VREF1 tap_b pb_hv in_range

* INPUT PAIR
XPT tail pb_hv VIN VIN sg13_hv_pmos w=1u l=2u       $ about 5 I_B, small pb_hv load
XP1 d1 VREF1 tail VIN sg13_hv_pmos w=4u l=4u
XP2 o1 tap_b tail VIN sg13_hv_pmos w=4u l=4u
XN1 d1 d1 VSS VSS sg13_hv_nmos w=1u l=8u
XN2 o1 d1 VSS VSS sg13_hv_nmos w=1u l=8u

* HYSTERESIS
* While in range a 0.3 copy of the reference branch is drawn from o1, so tap_b
* must fall about 9 mV more (20 mV of V_OUT) to report out of range.
XNH o1 d1 hyst VSS sg13_hv_nmos w=0.3u l=8u
XNHS hyst in_range VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* GAIN STAGE
* o2 is pulled up only by a bias copy, so in_range stays low until I_B exists.
XP5 o2 pb_hv VIN VIN sg13_hv_pmos w=1u l=2u         $ about 5 I_B
XN5 o2 o1 VSS VSS sg13_hv_nmos w=1u l=8u
Co2 o2 VSS 5f                                      $ wire

* OUTPUT
XP6 o3 o2 VIN VIN sg13_hv_pmos w=0.3u l=4u          $ long, limits crowbar on the slow o2 rise
XN6 o3 o2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP7 in_range o3 VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XN7 in_range o3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Cout in_range VSS 50f                              $ wire

.ends comp1
