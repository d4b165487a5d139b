* MEASURED PASS
* Every node starts, and is held through the operating point, at the steady-state pass's
* value. That pass has no clock, so the monitor sits at its DC point with X near V_OUT and
* the source PMOS off. X is set to V_REF2 here, and the source gate to the V_SG that passes
* I_ADP for the bench's starting load, about 1.8 % of it (C_L V_REF2 over 42 pC a toggle).
* The V_SG estimate comes from a DC sweep of the source device at the three corners
* (0.32 V at 180 nA at tt, 70 mV higher at ss_cold, 80 mV lower at ff_hot, 90 mV a decade).
.param vsg_start={0.32 + 1.7*(1.0 - vcore) + 0.09*log10(iload_start/1e-5)}
.param gate_start={vset - vsg_start}
* The plates behind each cap_cmim's series resistor are set with their nodes, or the
* capacitors would pull X and the gate straight back. benches/whole.py writes those .ic lines
* from the netlist in use, since the extracted core names X and its capacitors differently.
