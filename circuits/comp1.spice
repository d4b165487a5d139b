.subckt comp1 VIN VSS VREF1 tap_b pb_hv in_range

* INPUT PAIR
* A tail of about 32 I_B and short loads keep o1 light, so 9 mV at tap_b (20 mV of V_OUT)
* moves the output within about 1 us in both directions.
XPT tail pb_hv VIN VIN sg13_hv_pmos w=8u l=2u       $ about 32 I_B
XP1 d1 VREF1 tail VIN sg13_hv_pmos w=4u l=2u
XP2 o1 tap_b tail VIN sg13_hv_pmos w=4u l=2u
XN1 d1 d1 VSS VSS sg13_hv_nmos w=1u l=4u
XN2 o1 d1 VSS VSS sg13_hv_nmos w=1u l=4u

* HYSTERESIS
* While in range a 0.2 copy of the reference branch is drawn from o1, so tap_b
* must fall about 9 mV more (20 mV of V_OUT) to report out of range.
XNH o1 d1 hyst VSS sg13_hv_nmos w=0.3u l=6u
XNHS hyst in_range VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* GAIN STAGE
* o2 is pulled up only by a bias copy, so in_range stays low until I_B exists.
XP5 o2 pb_hv VIN VIN sg13_hv_pmos w=8u l=2u         $ about 32 I_B
XN5 o2 o1 VSS VSS sg13_hv_nmos w=1u l=1u            $ balances XP5 near the trip point
Co2 o2 VSS 5f                                      $ wire

* OUTPUT
XP6 o3 o2 VIN VIN sg13_hv_pmos w=0.3u l=1u
XN6 o3 o2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP7 in_range o3 VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XN7 in_range o3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
Cout in_range VSS 50f                              $ wire

.ends comp1
