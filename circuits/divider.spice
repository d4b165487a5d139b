* divider: tap_a = 2/5 VOUT for COMP2, tap_b = 4/9 VOUT for COMP1
.subckt divider VOUT VSS tap_a tap_b

* RESISTOR STRING
* 45 equal rhigh units of 300 squares, 486 kOhm each in the kit's tt model, 21.9 MOhm in all
* and 46 nA at 1.0 V.
XR1 n1 VSS VSS rhigh w=0.5u l=150u
XR2 n2 n1 VSS rhigh w=0.5u l=150u
XR3 n3 n2 VSS rhigh w=0.5u l=150u
XR4 n4 n3 VSS rhigh w=0.5u l=150u
XR5 n5 n4 VSS rhigh w=0.5u l=150u
XR6 n6 n5 VSS rhigh w=0.5u l=150u
XR7 n7 n6 VSS rhigh w=0.5u l=150u
XR8 n8 n7 VSS rhigh w=0.5u l=150u
XR9 n9 n8 VSS rhigh w=0.5u l=150u
XR10 n10 n9 VSS rhigh w=0.5u l=150u
XR11 n11 n10 VSS rhigh w=0.5u l=150u
XR12 n12 n11 VSS rhigh w=0.5u l=150u
XR13 n13 n12 VSS rhigh w=0.5u l=150u
XR14 n14 n13 VSS rhigh w=0.5u l=150u
XR15 n15 n14 VSS rhigh w=0.5u l=150u
XR16 n16 n15 VSS rhigh w=0.5u l=150u
XR17 n17 n16 VSS rhigh w=0.5u l=150u
XR18 tap_a n17 VSS rhigh w=0.5u l=150u
XR19 n19 tap_a VSS rhigh w=0.5u l=150u
XR20 tap_b n19 VSS rhigh w=0.5u l=150u
XR21 n21 tap_b VSS rhigh w=0.5u l=150u
XR22 n22 n21 VSS rhigh w=0.5u l=150u
XR23 n23 n22 VSS rhigh w=0.5u l=150u
XR24 n24 n23 VSS rhigh w=0.5u l=150u
XR25 n25 n24 VSS rhigh w=0.5u l=150u
XR26 n26 n25 VSS rhigh w=0.5u l=150u
XR27 n27 n26 VSS rhigh w=0.5u l=150u
XR28 n28 n27 VSS rhigh w=0.5u l=150u
XR29 n29 n28 VSS rhigh w=0.5u l=150u
XR30 n30 n29 VSS rhigh w=0.5u l=150u
XR31 n31 n30 VSS rhigh w=0.5u l=150u
XR32 n32 n31 VSS rhigh w=0.5u l=150u
XR33 n33 n32 VSS rhigh w=0.5u l=150u
XR34 n34 n33 VSS rhigh w=0.5u l=150u
XR35 n35 n34 VSS rhigh w=0.5u l=150u
XR36 n36 n35 VSS rhigh w=0.5u l=150u
XR37 n37 n36 VSS rhigh w=0.5u l=150u
XR38 n38 n37 VSS rhigh w=0.5u l=150u
XR39 n39 n38 VSS rhigh w=0.5u l=150u
XR40 n40 n39 VSS rhigh w=0.5u l=150u
XR41 n41 n40 VSS rhigh w=0.5u l=150u
XR42 n42 n41 VSS rhigh w=0.5u l=150u
XR43 n43 n42 VSS rhigh w=0.5u l=150u
XR44 n44 n43 VSS rhigh w=0.5u l=150u
XR45 VOUT n44 VSS rhigh w=0.5u l=150u

* SPEED-UP CAPACITORS
* Each tap has its own capacitive divider in the resistive ratio (2:3 for tap_a, 4:5 for tap_b),
* so a V_OUT step reaches the taps at once and the resistor string carries no transient.
* Bottom plates sit on VOUT or VSS.
XCA1 tap_a VOUT cap_cmim w=36.5u l=36.5u  $ 2 pF
XCA2 tap_a VOUT cap_cmim w=36.5u l=36.5u
XCA3 tap_a VSS cap_cmim w=36.5u l=36.5u
XCA4 tap_a VSS cap_cmim w=36.5u l=36.5u
XCA5 tap_a VSS cap_cmim w=36.5u l=36.5u
XCB1 tap_b VOUT cap_cmim w=25.8u l=25.8u  $ 1 pF
XCB2 tap_b VOUT cap_cmim w=25.8u l=25.8u
XCB3 tap_b VOUT cap_cmim w=25.8u l=25.8u
XCB4 tap_b VOUT cap_cmim w=25.8u l=25.8u
XCB5 tap_b VSS cap_cmim w=25.8u l=25.8u
XCB6 tap_b VSS cap_cmim w=25.8u l=25.8u
XCB7 tap_b VSS cap_cmim w=25.8u l=25.8u
XCB8 tap_b VSS cap_cmim w=25.8u l=25.8u
XCB9 tap_b VSS cap_cmim w=25.8u l=25.8u
CBP VOUT VSS 34f  $ bottom plates on VOUT
CTA tap_a VSS 20f  $ wire
CTB tap_b VSS 20f  $ wire
.ends divider
