.subckt lv_buffer VOUT VSS in out
XP1 mid in VOUT VOUT sg13_lv_pmos w=0.6u l=0.13u
XN1 mid in VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 out mid VOUT VOUT sg13_lv_pmos w=1.2u l=0.13u
XN2 out mid VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends lv_buffer
