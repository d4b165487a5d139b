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
XA1 a1 pb VIN VIN sg13_hv_pmos w=0.6u l=2u
XP1 n1 n3 a1 VIN sg13_hv_pmos w=0.3u l=0.45u
XN1 n1 n3 b1 VSS sg13_hv_nmos w=0.3u l=0.45u
XB1 b1 nb VSS VSS sg13_hv_nmos w=0.6u l=2u
XC1 n1 VSS cap_cmim w=2.5u l=2.5u                     $ timing

XA2 a2 pb VIN VIN sg13_hv_pmos w=0.6u l=2u
XP2 n2 n1 a2 VIN sg13_hv_pmos w=0.3u l=0.45u
XN2 n2 n1 b2 VSS sg13_hv_nmos w=0.3u l=0.45u
XB2 b2 nb VSS VSS sg13_hv_nmos w=0.6u l=2u
XC2 n2 VSS cap_cmim w=2.5u l=2.5u

XA3 a3 pb VIN VIN sg13_hv_pmos w=0.6u l=2u
XP3 n3 n2 a3 VIN sg13_hv_pmos w=0.3u l=0.45u
XN3 n3 n2 b3 VSS sg13_hv_nmos w=0.3u l=0.45u
XB3 b3 nb VSS VSS sg13_hv_nmos w=0.6u l=2u
XC3 n3 VSS cap_cmim w=2.5u l=2.5u

* EDGE SHARPENING
* A ring node ramps for tens of us in slow mode. Each stage below is starved,
* sees a steeper input than the one before and drives only minimum gates, so
* its crowbar charge stays small and the output inverter switches within ns.
XA4 a4 pb VIN VIN sg13_hv_pmos w=0.6u l=2u
XP4 s1 n3 a4 VIN sg13_hv_pmos w=0.3u l=0.45u
XN4 s1 n3 b4 VSS sg13_hv_nmos w=0.3u l=0.45u
XB4 b4 nb VSS VSS sg13_hv_nmos w=0.6u l=2u

XA5 a5 pb VIN VIN sg13_hv_pmos w=1.5u l=0.45u         $ about 40 times the line, 14 nA slow at tt
XP5 s2 s1 a5 VIN sg13_hv_pmos w=0.3u l=0.45u
XN5 s2 s1 b5 VSS sg13_hv_nmos w=0.3u l=0.45u
XB5 b5 nb VSS VSS sg13_hv_nmos w=1.5u l=0.45u

* The third stage is limited to under 1 uA in both modes.
XA6 a6 pb_hv VIN VIN sg13_hv_pmos w=4u l=0.45u        $ about 700 nA
XP6 s3 s2 a6 VIN sg13_hv_pmos w=0.3u l=0.45u
XN6 s3 s2 b6 VSS sg13_hv_nmos w=0.3u l=0.45u
XB6 b6 VIN VSS VSS sg13_hv_nmos w=0.3u l=40u          $ under 1 uA with the gate at VIN

XP7 clk_ring s3 VIN VIN sg13_hv_pmos w=0.6u l=0.45u
XN7 clk_ring s3 VSS VSS sg13_hv_nmos w=0.45u l=0.45u
Cclk clk_ring VSS 20f                                 $ wire

.ends ring_osc
