* lcm: load-current monitor, pushes I_ADP = f * C_L * V_REF2 out of iadp
.subckt lcm VOUT VSS VREF2 g1 g2 pb_lv iadp gate

* OTA BIAS
XM1 tail pb_lv VOUT VOUT sg13_lv_pmos w=2u l=8u  $ two units of I_B, 2.4 nA floor of the OTA bias
XM2 tail gate VOUT VOUT sg13_lv_pmos w=1u l=2u  $ eighth copy of I_ADP, bias tracks f

* OTA
XM3 ax x tail VOUT sg13_lv_pmos w=5u l=2u
XM4 av VREF2 tail VOUT sg13_lv_pmos w=5u l=2u
XM5 ax ax VSS VSS sg13_lv_nmos w=0.5u l=15u  $ W/L 1/30
XM6 av av VSS VSS sg13_lv_nmos w=0.5u l=15u
XM7 gate ax VSS VSS sg13_lv_nmos w=0.5u l=15u  $ pulls the gate down while X is low
XM8 pd av VSS VSS sg13_lv_nmos w=0.5u l=15u
XM9 pd pd VOUT VOUT sg13_lv_pmos w=2u l=4u
XM10 gate pd VOUT VOUT sg13_lv_pmos w=2u l=4u  $ output reaches VOUT - 0.1 V

* SOURCE AND COPY
XM11 x gate VOUT VOUT sg13_lv_pmos w=8u l=2u  $ W/L 4, low V_SG at 5 MHz leaves XM12 out of triode at ss_cold
XM12 iadp gate VOUT VOUT sg13_lv_pmos w=8u l=2u  $ matched copy of XM11

* FLOOR
* Equal unit copies into X and iadp keep I_ADP at 1.2 nA or more while the OTA holds the source off,
* and cancel in the average because the loop supplies the rest of f * C_L * V_REF2 through XM11.
XM13 x pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u
XM14 iadp pb_lv VOUT VOUT sg13_lv_pmos w=1u l=8u

* COMPENSATION
* XM15 sits in triode at zero V_DS with the source's V_SG, so the zero resistor falls as 1/I_ADP and
* the crossover follows f over the whole clock range.
XM15 comp gate VOUT VOUT sg13_lv_pmos w=0.5u l=5u  $ W/L 1/20 of XM11
XCC gate comp cap_cmim w=74.5u l=74.5u  $ 8.33 pF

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

* V_OUT slews at 90 mV/us after a load step, so the gate is held to V_OUT, or the
* source's V_SG and I_ADP collapse while COMP2 needs them most.
XCGV gate VOUT cap_cmim w=26u l=26u  $ 1 pF
.ends lcm
