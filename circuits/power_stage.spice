.subckt power_stage VIN VOUT VSS pa pab pb

* FLYING CAPACITORS
* Every unit has its MINUS plate (Metal5) on the quieter node of its capacitor, and a
* 47.5 fF capacitor to VSS stands in for that plate, since the cap_cmim model has none.
XC1_1 t1 n12 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC1_2 t1 n12 cap_cmim w=74.5u l=74.5u
XC1_3 t1 n12 cap_cmim w=74.5u l=74.5u
XC1_4 t1 n12 cap_cmim w=74.5u l=74.5u
XC1_5 t1 n12 cap_cmim w=74.5u l=74.5u
XC1_6 t1 n12 cap_cmim w=74.5u l=74.5u
CB1_1 n12 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB1_2 n12 VSS 47.5f
CB1_3 n12 VSS 47.5f
CB1_4 n12 VSS 47.5f
CB1_5 n12 VSS 47.5f
CB1_6 n12 VSS 47.5f

XC2_1 n12 b2 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC2_2 n12 b2 cap_cmim w=74.5u l=74.5u
XC2_3 n12 b2 cap_cmim w=74.5u l=74.5u
XC2_4 n12 b2 cap_cmim w=74.5u l=74.5u
XC2_5 n12 b2 cap_cmim w=74.5u l=74.5u
XC2_6 n12 b2 cap_cmim w=74.5u l=74.5u
CB2_1 b2 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB2_2 b2 VSS 47.5f
CB2_3 b2 VSS 47.5f
CB2_4 b2 VSS 47.5f
CB2_5 b2 VSS 47.5f
CB2_6 b2 VSS 47.5f

XC3_1 t3 b3 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC3_2 t3 b3 cap_cmim w=74.5u l=74.5u
XC3_3 t3 b3 cap_cmim w=74.5u l=74.5u
XC3_4 t3 b3 cap_cmim w=74.5u l=74.5u
XC3_5 t3 b3 cap_cmim w=74.5u l=74.5u
XC3_6 t3 b3 cap_cmim w=74.5u l=74.5u
CB3_1 b3 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB3_2 b3 VSS 47.5f
CB3_3 b3 VSS 47.5f
CB3_4 b3 VSS 47.5f
CB3_5 b3 VSS 47.5f
CB3_6 b3 VSS 47.5f

XC4_1 t4 b4 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC4_2 t4 b4 cap_cmim w=74.5u l=74.5u
XC4_3 t4 b4 cap_cmim w=74.5u l=74.5u
XC4_4 t4 b4 cap_cmim w=74.5u l=74.5u
XC4_5 t4 b4 cap_cmim w=74.5u l=74.5u
XC4_6 t4 b4 cap_cmim w=74.5u l=74.5u
CB4_1 b4 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB4_2 b4 VSS 47.5f
CB4_3 b4 VSS 47.5f
CB4_4 b4 VSS 47.5f
CB4_5 b4 VSS 47.5f
CB4_6 b4 VSS 47.5f

XC5_1 t5 n56 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC5_2 t5 n56 cap_cmim w=74.5u l=74.5u
XC5_3 t5 n56 cap_cmim w=74.5u l=74.5u
XC5_4 t5 n56 cap_cmim w=74.5u l=74.5u
XC5_5 t5 n56 cap_cmim w=74.5u l=74.5u
XC5_6 t5 n56 cap_cmim w=74.5u l=74.5u
CB5_1 n56 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB5_2 n56 VSS 47.5f
CB5_3 n56 VSS 47.5f
CB5_4 n56 VSS 47.5f
CB5_5 n56 VSS 47.5f
CB5_6 n56 VSS 47.5f

XC6_1 n56 b6 cap_cmim w=74.5u l=74.5u  $ 8.33 pF, 5,550 um2 under MIM.g
XC6_2 n56 b6 cap_cmim w=74.5u l=74.5u
XC6_3 n56 b6 cap_cmim w=74.5u l=74.5u
XC6_4 n56 b6 cap_cmim w=74.5u l=74.5u
XC6_5 n56 b6 cap_cmim w=74.5u l=74.5u
XC6_6 n56 b6 cap_cmim w=74.5u l=74.5u
CB6_1 b6 VSS 47.5f  $ bottom plate, 0.57 % of a unit
CB6_2 b6 VSS 47.5f
CB6_3 b6 VSS 47.5f
CB6_4 b6 VSS 47.5f
CB6_5 b6 VSS 47.5f
CB6_6 b6 VSS 47.5f

* PHASE A SWITCHES
XS1 t1 pab VIN VIN sg13_hv_pmos w=7u l=0.4u ng=2  $ 910 Ohm at ss_cold, 2.9 V
XS4 t4 pab VIN VIN sg13_hv_pmos w=7u l=0.4u ng=2  $ 910 Ohm at ss_cold, 2.9 V
XS5 t5 pab b4 VIN sg13_hv_pmos w=9.5u l=0.4u ng=2  $ 900 Ohm at 2.25 V, back bias 0.65 V
XS2 t3 pab b2 VIN sg13_hv_pmos w=24u l=0.4u ng=4  $ 930 Ohm at 1.6 V, back bias 1.3 V
XS3 b3 pa VOUT VSS sg13_hv_nmos w=2.7u l=0.45u  $ 870 Ohm at 1.0 V
XS6 b6 pa VOUT VSS sg13_hv_nmos w=2.7u l=0.45u  $ 870 Ohm at 1.0 V

* PHASE B SWITCHES
XS7 t1 pb VOUT VSS sg13_hv_nmos w=2.7u l=0.45u  $ 870 Ohm at 1.0 V
XS9 t5 pb VOUT VSS sg13_hv_nmos w=2.7u l=0.45u  $ 870 Ohm at 1.0 V
XS11 t3 pb VOUT VSS sg13_hv_nmos w=2.7u l=0.45u  $ 870 Ohm at 1.0 V
XS12 t4 pb b3 VSS sg13_hv_nmos w=2u l=0.45u  $ 880 Ohm at 0.5 V
XS8 b2 pb VSS VSS sg13_hv_nmos w=1.7u l=0.45u  $ 870 Ohm at 0 V
XS10 b6 pb VSS VSS sg13_hv_nmos w=1.7u l=0.45u  $ 870 Ohm at 0 V
XS13 b4 pb VSS VSS sg13_hv_nmos w=1.7u l=0.45u  $ 870 Ohm at 0 V

* WIRE LOADS
* The switches sit in one row beside the drivers, so the gate lines stay short and the
* flying nodes carry the long runs into the capacitor array.
CWt1 t1 VSS 40f  $ wire
CWn12 n12 VSS 40f  $ wire
CWb2 b2 VSS 40f  $ wire
CWt3 t3 VSS 40f  $ wire
CWb3 b3 VSS 40f  $ wire
CWt4 t4 VSS 40f  $ wire
CWb4 b4 VSS 40f  $ wire
CWt5 t5 VSS 40f  $ wire
CWn56 n56 VSS 40f  $ wire
CWb6 b6 VSS 40f  $ wire
CWpa pa VSS 12f  $ wire
CWpab pab VSS 12f  $ wire
CWpb pb VSS 12f  $ wire
CWVIN VIN VSS 200f  $ wire
CWVOUT VOUT VSS 200f  $ wire
.ends power_stage
