.subckt nonoverlap VIN VSS clk ph1 ph1b ph2 ph2b

* CLOCK INVERTER
XN0 clkb clk VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP0 clkb clk VIN VIN sg13_hv_pmos w=1u l=0.4u

* NOR PAIR
XN1A x1 clkb VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XN1B x1 f2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP1A s1 clkb VIN VIN sg13_hv_pmos w=2u l=0.4u
XP1B x1 f2 s1 VIN sg13_hv_pmos w=0.3u l=1.5u  $ weak, so x1 waits for f2 near 0.6 V
XN2A x2 clk VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XN2B x2 f1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP2A s2 clk VIN VIN sg13_hv_pmos w=2u l=0.4u
XP2B x2 f1 s2 VIN sg13_hv_pmos w=0.3u l=1.5u

* PHASE 1 OUTPUTS
* The always-on transmission gate stands in for an inverter, so ph1 and ph1b are both two
* stages from x1 and their edges line up.
XN3 a1 x1 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP3 a1 x1 VIN VIN sg13_hv_pmos w=1u l=0.4u
XN4 ph1 a1 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP4 ph1 a1 VIN VIN sg13_hv_pmos w=1u l=0.4u
XN5 x1 VIN t1 VSS sg13_hv_nmos w=0.45u l=0.45u
XP5 x1 VSS t1 VIN sg13_hv_pmos w=1u l=0.4u
XN6 ph1b t1 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP6 ph1b t1 VIN VIN sg13_hv_pmos w=1u l=0.4u

* PHASE 2 OUTPUTS
XN7 a2 x2 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP7 a2 x2 VIN VIN sg13_hv_pmos w=1u l=0.4u
XN8 ph2 a2 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP8 ph2 a2 VIN VIN sg13_hv_pmos w=1u l=0.4u
XN9 x2 VIN t2 VSS sg13_hv_nmos w=0.45u l=0.45u
XP9 x2 VSS t2 VIN sg13_hv_pmos w=1u l=0.4u
XN10 ph2b t2 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
XP10 ph2b t2 VIN VIN sg13_hv_pmos w=1u l=0.4u

* DEAD TIME
* Each phase reaches the other NOR through an RC, which sets the dead time without a chain
* of inverters. The NOR's PMOS on that input is weak, so its slow edge draws little crowbar.
XR1 ph1 f1 VSS rhigh w=0.5u l=150u  $ about 400 kOhm
XC1 f1 VSS cap_cmim w=2.6u l=2.6u  $ 10 fF
XR2 ph2 f2 VSS rhigh w=0.5u l=150u
XC2 f2 VSS cap_cmim w=2.6u l=2.6u

* WIRE LOADS
CW1 ph1 VSS 10f  $ wire
CW2 ph1b VSS 10f  $ wire
CW3 ph2 VSS 10f  $ wire
CW4 ph2b VSS 10f  $ wire
.ends nonoverlap
