* sense_core: COMP2 and the load-current monitor, the drawn cell
.include comp2.spice
.include lcm.spice

.subckt sense_core VOUT VSS VREF1 VREF2 tap_a pb_lv g1 g2 iadp tail pfm_event
* pfm_event is high while tap_a is below VREF1
Xcomp2 VOUT VSS VREF1 tap_a tail pb_lv pfm_event comp2
Xlcm VOUT VSS VREF2 g1 g2 pb_lv iadp gate lcm
.ends sense_core
