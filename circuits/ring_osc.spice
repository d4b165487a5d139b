.subckt ring_osc VIN VSS pb_hv in_range ring_fast_hv clk_ring

* LINE REFERENCE
* The slow copy always feeds the NMOS line, and the fast copy joins it while
* in_range is low or ring_fast_hv is high. The spare fast drain node sits at VIN
* and dumps its charge into nb on the switch, which speeds the slow-to-fast step.
XPS nb pb_hv VIN VIN sg13_hv_pmos w=0.3u l=22u        $ about I_B/5, sets the watchdog rate
XPF pf pb_hv VIN VIN sg13_hv_pmos w=2u l=0.45u        $ about 150 I_B, short for a small pb_hv load
XSR pf in_range nb VIN sg13_hv_pmos w=0.6u l=0.45u    $ fast while out of range
XSF pf ring_fast_hv nb VSS sg13_hv_nmos w=0.6u l=0.45u  $ fast on request

* SWITCH CHARGE
* nb carries no capacitor, so it can step from slow to fast quickly. Half-size dummies on
* nb, on the opposite phases, take back the channel charge each switch leaves there.
XIRP range_b in_range VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XIRN range_b in_range VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XIFP fast_b ring_fast_hv VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XIFN fast_b ring_fast_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XDR nb range_b nb VIN sg13_hv_pmos w=0.3u l=0.45u
XDF nb fast_b nb VSS sg13_hv_nmos w=0.3u l=0.45u
XND nb nb VSS VSS sg13_hv_nmos w=0.3u l=2u
XNC pb nb VSS VSS sg13_hv_nmos w=0.3u l=2u
Cnb nb VSS 5f                                         $ wire

* The PMOS line mirrors the NMOS line one to one.
XPD pb pb VIN VIN sg13_hv_pmos w=0.3u l=2u
Cpb pb VSS 5f                                         $ wire

* RING
* Every stage is starved on both sides, so each node swings rail to rail and an
* inverter never carries more than its sinks while its input ramps.
* The switches sit at the rails and the starving devices at the output, and each inner
* node carries a capacitor to its rail. A switch at the output leaves its source off its
* rail at each cut-off, and ngspice's unlimited Newton step from there runs into the hv
* avalanche term at ff and 70 C. The top plates face the rail, because with the top
* plate on an NMOS inner node the benches' operating point fails at tt.
XP1 a1 n3 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA1 n1 pb a1 VIN sg13_hv_pmos w=0.6u l=2u
XB1 n1 nb b1 VSS sg13_hv_nmos w=0.6u l=2u
XN1 b1 n3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XC1 n1 VSS cap_cmim w=2.3u l=2.3u                     $ timing, 7.9 fF for the inner capacitors
XCA1 VIN a1 cap_cmim w=3.65u l=3.65u                  $ 20 fF, 0.5 V in a 20 ns step at 0.5 uA
XCB1 VSS b1 cap_cmim w=3.65u l=3.65u

XP2 a2 n1 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA2 n2 pb a2 VIN sg13_hv_pmos w=0.6u l=2u
XB2 n2 nb b2 VSS sg13_hv_nmos w=0.6u l=2u
XN2 b2 n1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XC2 n2 VSS cap_cmim w=2.3u l=2.3u
XCA2 VIN a2 cap_cmim w=3.65u l=3.65u
XCB2 VSS b2 cap_cmim w=3.65u l=3.65u

XP3 a3 n2 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA3 n3 pb a3 VIN sg13_hv_pmos w=0.6u l=2u
XB3 n3 nb b3 VSS sg13_hv_nmos w=0.6u l=2u
XN3 b3 n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XC3 n3 VSS cap_cmim w=2.3u l=2.3u
XCA3 VIN a3 cap_cmim w=3.65u l=3.65u
XCB3 VSS b3 cap_cmim w=3.65u l=3.65u

* EDGE SHARPENING
* A ring node ramps for tens of us in slow mode. Each stage below is starved,
* sees a steeper input than the one before and drives only minimum gates, so
* its crowbar charge stays small and the output inverter switches within ns.
XP4 a4 n3 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA4 s1 pb a4 VIN sg13_hv_pmos w=0.6u l=2u
XB4 s1 nb b4 VSS sg13_hv_nmos w=0.6u l=2u
XN4 b4 n3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XCA4 VIN a4 cap_cmim w=3.65u l=3.65u
XCB4 VSS b4 cap_cmim w=3.65u l=3.65u

XP5 a5 s1 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA5 s2 pb a5 VIN sg13_hv_pmos w=1.5u l=0.45u         $ about 40 times the line, 14 nA slow at tt
XB5 s2 nb b5 VSS sg13_hv_nmos w=1.5u l=0.45u
XN5 b5 s1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XCA5 VIN a5 cap_cmim w=5.77u l=5.77u                  $ 50 fF for the larger stage current
XCB5 VSS b5 cap_cmim w=5.77u l=5.77u

* The third stage is limited to under 1 uA in both modes. Only its PMOS switch sits
* at the rail, because XB6 on s3 would load s3 with its long channel, and with VIN on
* its gate XB6 holds b6 like a resistor.
XP6 a6 s2 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XA6 s3 pb_hv a6 VIN sg13_hv_pmos w=4u l=0.45u        $ about 700 nA
XCA6 VIN a6 cap_cmim w=3.65u l=3.65u
XN6 s3 s2 b6 VSS sg13_hv_nmos w=0.3u l=0.45u
XB6 b6 VIN VSS VSS sg13_hv_nmos w=0.3u l=40u          $ under 1 uA with the gate at VIN

XP7 clk_ring s3 VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XN7 clk_ring s3 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
Cclk clk_ring VSS 20f                                 $ wire

.ends ring_osc
