.subckt ring_osc VIN VSS pb_hv in_range ring_fast_hv clk_ring

* BIAS LINE
XPB nb pb_hv VIN VIN sg13_hv_pmos w=1u l=8u          $ one I_B copy
XNB nb nb VSS VSS sg13_hv_nmos w=0.3u l=8u
Cnb nb VSS 10f                                       $ wire

* FAST ENABLE
XPR ring_slow ring_fast_hv VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XNR ring_slow ring_fast_hv VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XPE1 fast_en in_range VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XPE2 fast_en ring_slow VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XNE1 fast_en in_range ne VSS sg13_hv_nmos w=0.3u l=0.45u
XNE2 ne ring_slow VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* Every fast sink returns through one enable switch, so the fast current is
* there at once and a half-finished slow ramp ends within a few tens of ns.
XNEN fast_rail fast_en VSS VSS sg13_hv_nmos w=4u l=0.45u

* RING
* Only the pull-down is starved. A node rises at once and falls slowly, and the
* next stage flips about one PMOS threshold below VIN, so a node swings between
* about 1.6 V and VIN. Every crowbar path runs through its own sink.
XP1 n1 n3 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XN1 n1 n3 s1 VSS sg13_hv_nmos w=0.3u l=0.45u
XS1 s1 nb VSS VSS sg13_hv_nmos w=0.3u l=80u            $ I_B/10, sets the watchdog period
XF1 s1 nb fast_rail VSS sg13_hv_nmos w=3u l=0.5u           $ about 100 I_B with DIBL
XC1 n1 VSS cap_cmim w=4u l=4u                 $ timing
C1 n1 VSS 5f                                     $ wire

XP2 n2 n1 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XN2 n2 n1 s2 VSS sg13_hv_nmos w=0.3u l=0.45u
XS2 s2 nb VSS VSS sg13_hv_nmos w=0.3u l=80u
XF2 s2 nb fast_rail VSS sg13_hv_nmos w=3u l=0.5u
XC2 n2 VSS cap_cmim w=4u l=4u
C2 n2 VSS 5f                                     $ wire

XP3 n3 n2 VIN VIN sg13_hv_pmos w=0.3u l=0.45u
XN3 n3 n2 s3 VSS sg13_hv_nmos w=0.3u l=0.45u
XS3 s3 nb VSS VSS sg13_hv_nmos w=0.3u l=80u
XF3 s3 nb fast_rail VSS sg13_hv_nmos w=3u l=0.5u
XC3 n3 VSS cap_cmim w=4u l=4u
C3 n3 VSS 5f                                     $ wire

* OUTPUT STAGE
* The PMOS sees the ring swing, which stays above 1.6 V, and the sink limits the
* current while both conduct.
XPO clk_ring n3 VIN VIN sg13_hv_pmos w=1u l=0.45u
XSO clk_ring nb VSS VSS sg13_hv_nmos w=1.2u l=8u     $ 4 I_B, a fall of about 25 us at the watchdog rate
XFO clk_ring nb fast_rail VSS sg13_hv_nmos w=12u l=0.5u
Cclk clk_ring VSS 30f                                $ wire

.ends ring_osc
