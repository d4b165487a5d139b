* guard: over is high while tap_a is above VREF1 by the pair's built-in offset, V_OUT above about 1.028 V (guard block bench, schematic)
.subckt guard VOUT VSS VREF1 tap_a ring_fast over

* ENABLE
* Every current of the block flows only while ring_fast is high. ready_b follows ring_fast about
* 0.2 us late, and holds the gain stage off until the pair has settled, so over cannot rise as the
* block wakes.
XPE enable_b ring_fast VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNE enable_b ring_fast VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR ready_b ring_fast VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNR ready_b ring_fast VSS VSS sg13_lv_nmos w=0.15u l=20u  $ slow fall, about 0.2 us
XCR ready_b VSS cap_cmim w=9u l=9u  $ 120 fF

* TAIL
* The tail's gate swings from V_OUT to VSS, so its current follows V_OUT and the corner by about
* two times, which only moves the decision time.
XPT tail enable_b VOUT VOUT sg13_lv_pmos w=0.3u l=8u  $ about 0.5 uA at tt, for a decision within 0.1 us

* INPUT PAIR
* The tap_a side has four and a half units against three, so the trip sits about 10 mV above
* VREF1 at the tap.
* While over is high a quarter unit joins the VREF1 side, which gives about 2 mV of hysteresis.
XP1a d1 VREF1 tail VOUT sg13_lv_pmos w=2u l=1u
XP1b d1 VREF1 tail VOUT sg13_lv_pmos w=2u l=1u
XP1c d1 VREF1 tail VOUT sg13_lv_pmos w=2u l=1u
XP1h d1 VREF1 hys VOUT sg13_lv_pmos w=0.5u l=1u
XSH hys o3 tail VOUT sg13_lv_pmos w=0.6u l=0.13u
XP2a d2 tap_a tail VOUT sg13_lv_pmos w=2u l=1u
XP2b d2 tap_a tail VOUT sg13_lv_pmos w=2u l=1u
XP2c d2 tap_a tail VOUT sg13_lv_pmos w=2u l=1u
XP2d d2 tap_a tail VOUT sg13_lv_pmos w=2u l=1u
XP2e d2 tap_a tail VOUT sg13_lv_pmos w=1u l=1u

* SLEEP CLAMPS
* While asleep the tail, d2 and the hysteresis node are held at VSS, so no node of the pair is
* left to drift on leakage (a start-up at ss_cold stopped at 211 us with these nodes floating).
XNT tail enable_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND d2 enable_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNY hys enable_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOADS
XN1 d1 d1 VSS VSS sg13_lv_nmos w=2u l=4u  $ 8 um2 for matching
XN2 d2 d1 VSS VSS sg13_lv_nmos w=2u l=4u

* GAIN STAGE
XPS o2s ready_b VOUT VOUT sg13_lv_pmos w=0.6u l=0.13u
* d2 cannot rise above the tail, so XP3 is long enough to stay under XN3's current at the
* V_SG that the tail leaves it (0.41 V at ff_hot).
XP3 o2 d2 o2s VOUT sg13_lv_pmos w=0.15u l=4u
XN3 o2 d1 VSS VSS sg13_lv_nmos w=1u l=4u  $ half the load copy
XNH o2 ready_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT
XP4 o3 o2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XN4 o3 o2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5 over o3 VOUT VOUT sg13_lv_pmos w=0.6u l=0.13u
XN5 over o3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends guard
