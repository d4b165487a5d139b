.subckt level_up VIN VOUT VSS in out

* INPUT INVERTER
XN0 inb in VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP0 inb in VOUT VOUT sg13_hv_pmos w=1u l=0.4u

* LATCH
* The pull-downs see only VOUT on their gates (0.88 V at ss_cold, near the hv threshold), so
* the cross-coupled PMOS are long and narrow to let them win.
XN1 nb in VSS VSS sg13_hv_nmos w=2u l=0.45u  $ beats XP1 at 0.88 V, ss_cold
XN2 n inb VSS VSS sg13_hv_nmos w=2u l=0.45u
XP1 nb n VIN VIN sg13_hv_pmos w=0.3u l=2u  $ weak keeper
XP2 n nb VIN VIN sg13_hv_pmos w=0.3u l=2u

* OUTPUT
XN3 out nb VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP3 out nb VIN VIN sg13_hv_pmos w=1u l=0.4u
.ends level_up
