.subckt decap VOUT VSS
* Thick-oxide gates only, because lv oxide leaks. The model gives each device about 23 Ohm
* of gate resistance, a 5 ns time constant that is well under the settling of a charge packet.
XD1 VSS VOUT VSS VSS sg13_hv_nmos w=11000u l=5u ng=220  $ 0.225 nF at 1.0 V, 4.1 fF/um2 at tt
XD2 VSS VOUT VSS VSS sg13_hv_nmos w=11000u l=5u ng=220
XD3 VSS VOUT VSS VSS sg13_hv_nmos w=11000u l=5u ng=220
XD4 VSS VOUT VSS VSS sg13_hv_nmos w=11000u l=5u ng=220
.ends decap
