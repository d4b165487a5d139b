.subckt level_down VOUT VSS in out
* Both stages are hv, because the first sees VIN on its gates and lv devices leak at ff_hot.
XN1 inb in VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP1 inb in VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u  $ only 0.88 V of drive at ss_cold
XN2 out inb VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP2 out inb VOUT VOUT sg13_hv_pmos w=1.5u l=0.4u
.ends level_down
