.subckt gate_driver VIN VSS in out
XN1 mid in VSS VSS sg13_hv_nmos w=0.3u l=0.45u  $ taper 1:2.5
XP1 mid in VIN VIN sg13_hv_pmos w=0.6u l=0.4u
XN2 out mid VSS VSS sg13_hv_nmos w=0.7u l=0.45u  $ about 1 ns edge into 130 fF at tt
XP2 out mid VIN VIN sg13_hv_pmos w=1.6u l=0.4u
.ends gate_driver
