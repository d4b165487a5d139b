* lcm: load-current monitor, pushes I_ADP = f * C_L * V_REF2 out of iadp
.subckt lcm VOUT VSS VREF2 g1 g2 pb_lv iadp gate

* OTA BIAS
XM1 tail pb_lv VOUT VOUT sg13_lv_pmos w=2u l=8u  $ two units of I_B
XM2 tail gate VOUT VOUT sg13_lv_pmos w=2u l=2u  $ quarter of the source

* OTA
* The pair is hv because the gate current of an lv PMOS on vn (tens of pA at ff_hot) would
* outweigh the few fC a cycle that the integrator moves at 10 kHz.
XM3 ax vcm tail VOUT sg13_hv_pmos w=20u l=1u ng=2
XM4 av vn tail VOUT sg13_hv_pmos w=20u l=1u ng=2
* The loads are hv. At ff_hot an lv NMOS of W/L 1/10 leaks as much as the 2 nA a side that the
* OTA carries at 10 kHz, and the leak grows with V_DS, so XM8 (pd near V_OUT) outran XM7 (vi near
* 0.26 V) by 0.8 nA and held vn 17 mV off. The sampled plate sb has twice C_I of parasitics, and
* X took about three times that offset.
XM5 ax ax VSS VSS sg13_hv_nmos w=4u l=4u  $ W/L 1, diode near 0.3 V leaves the pair 0.2 V at ss_cold and 5 MHz
XM6 av av VSS VSS sg13_hv_nmos w=4u l=4u
XM7 vi ax VSS VSS sg13_hv_nmos w=4u l=4u
XM8 pd av VSS VSS sg13_hv_nmos w=4u l=4u
XM9 pd pd VOUT VOUT sg13_lv_pmos w=2u l=4u
XM10 vi pd VOUT VOUT sg13_lv_pmos w=2u l=4u

* INTEGRATOR
* XCI takes X during g1, while C_L does, and V_REF2 during g2, and its other plate swaps between
* vcs and the virtual ground vn. Each g1 then hands C_I (X - V_REF2) to C_F, so vi moves
* C_I / C_F of the error once a cycle whatever the clock rate. Both plates swap between nodes at
* nearly the same voltage, so their parasitics add no charge, and vn stays at vcm, which is
* ground-referred and does not follow a step of V_REF2.
XS3 x g1 sa VSS sg13_hv_nmos w=0.3u l=0.45u
XS5 sa g2 VREF2 VSS sg13_hv_nmos w=0.3u l=0.45u
XS4 sb g2 vcs VSS sg13_hv_nmos w=0.3u l=0.45u
XS6 sb g1 vn VSS sg13_hv_nmos w=0.3u l=0.45u
XCI sb sa cap_cmim w=2.58u l=2.58u  $ C_I 10 fF
XCF vn vi cap_cmim w=52.7u l=52.7u  $ C_F 4.17 pF
* The OTA closes around C_F as a follower, so vi needs its own load, or it rings near 15 MHz
* against the pd mirror pole at 5 MHz.
XCV vi VSS cap_cmim w=26u l=26u  $ 1 pF

* COMMON-MODE LEVELS
* vcs takes the plate charges that vcm would otherwise pass to the OTA's input. Through the
* diode's 15 MOhm they would shift vn by 0.75 of the error at 5 MHz and make a fast proportional
* path around the integrator.
XMC vcm pb_lv VOUT VOUT sg13_lv_pmos w=2u l=8u  $ two units of I_B
XNC vcm vcm VSS VSS sg13_lv_nmos w=0.5u l=15u  $ W/L 1/30, 0.08 to 0.21 V over the corners
XCM vcm VSS cap_cmim w=18u l=18u  $ 0.49 pF
XMS vcs pb_lv VOUT VOUT sg13_lv_pmos w=2u l=8u  $ matched to XMC
XNS vcs vcs VSS VSS sg13_lv_nmos w=0.5u l=15u  $ matched to XNC
XCVS vcs VSS cap_cmim w=18u l=18u  $ 0.49 pF

* SOURCE AND COPY
* vi sets the current of XMN, ground-referred, and the diode XMD turns it into a V_SG from
* V_OUT, so the source and its copy hold their current while V_OUT slews.
* The copy's drain sits on COMP2's tail, 0.85 V at ss_cold and 5 MHz, while X sits at 0.3 V. The
* X side therefore feeds X through the cascode XMK, whose source follows V_REF2 by about the same
* V_SG as the tail follows V_REF1, so both sides see nearly the same V_DS.
XMN gate vi VSS VSS sg13_hv_nmos w=2u l=1u  $ hv, leaks under the 0.5 nA it carries at 10 kHz
XMD gate gate VOUT VOUT sg13_lv_pmos w=0.5u l=2u  $ 1/16 of the source
XM11 xc gate VOUT VOUT sg13_lv_pmos w=8u l=2u  $ W/L 4
XM12 iadp gate VOUT VOUT sg13_lv_pmos w=8u l=2u  $ matched copy of XM11
XMK x VREF2 xc VOUT sg13_lv_pmos w=5u l=1u  $ W/L 5, the two sides agree within 2.2 % from 5 nA to 4.6 uA (ss_cold, ff_hot)

* FLOOR
* Equal unit copies into xc and iadp keep I_ADP at 1.2 nA or more while the source is off,
* and cancel in the average because the loop supplies the rest of f * C_L * V_REF2 through XM11.
XM13 xc pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
XM14 iadp pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u

* SLEW
* While X is more than about 65 mV below V_REF2 (the 1:6 pair), the excess of the X side over
* the reference side leaves bo through the hv diode XB6, and XB7 and XB8 copy it 400 times into
* X and iadp. I_ADP then follows a step of the clock rate within microseconds, and the integrator
* takes over from the boost at its own rate. Below the trip XB12 holds bo at V_OUT, and the hv
* copies leak only picoamps at ff_hot.
XB1 bt pb_lv VOUT VOUT sg13_lv_pmos w=8u l=8u  $ eight units of I_B
XB2 bx x bt VOUT sg13_hv_pmos w=1u l=1u
XB3 br VREF2 bt VOUT sg13_hv_pmos w=6u l=1u
XB4 bx bx VSS VSS sg13_lv_nmos w=0.5u l=15u
XB5 bo bx VSS VSS sg13_lv_nmos w=0.5u l=15u
XB9 br br VSS VSS sg13_lv_nmos w=0.5u l=15u
XB10 pr br VSS VSS sg13_lv_nmos w=0.5u l=15u
XB11 pr pr VOUT VOUT sg13_lv_pmos w=1u l=4u
XB12 bo pr VOUT VOUT sg13_lv_pmos w=1u l=4u
XB6 bo bo VOUT VOUT sg13_hv_pmos w=0.3u l=20u
XB7 xc bo VOUT VOUT sg13_hv_pmos w=6u l=1u  $ 400 times XB6
XB8 iadp bo VOUT VOUT sg13_hv_pmos w=6u l=1u  $ matched copy of XB7

* SWITCHED LOAD
XS1 x g1 top VSS sg13_hv_nmos w=1u l=0.45u  $ hv, lv leakage at ff_hot equals I_ADP at 10 kHz
XS2 top g2 VSS VSS sg13_hv_nmos w=1u l=0.45u
XCL top VSS cap_cmim w=40.8u l=40.8u  $ C_L 2.5 pF

* HOLD CAPACITOR
XCS1 x VSS cap_cmim w=74.5u l=74.5u  $ C_S 50 pF in six units of 8.33 pF
XCS2 x VSS cap_cmim w=74.5u l=74.5u
XCS3 x VSS cap_cmim w=74.5u l=74.5u
XCS4 x VSS cap_cmim w=74.5u l=74.5u
XCS5 x VSS cap_cmim w=74.5u l=74.5u
XCS6 x VSS cap_cmim w=74.5u l=74.5u

* V_OUT slews at 90 mV/us after a load step, so the gate is held to V_OUT.
XCC gate VOUT cap_cmim w=26u l=26u  $ 1 pF
XCGV gate VOUT cap_cmim w=26u l=26u  $ 1 pF
.ends lcm
