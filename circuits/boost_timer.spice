* boost_timer: COMP2 tail boost and retrigger hold-off, both restarted by every edge of clk_arb
.subckt boost_timer VOUT VSS IBIAS clk tail expired

* CLOCK COMPLEMENT
XPI clk_b clk VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNI clk_b clk VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* LOCAL LINE
* The boost and both ramps are copies of I_B through a line of their own, so they track COMP2's
* release over the corners and neither I_ADP nor pb_lv takes part. The IBIAS copy is always on,
* and only the boost output switches, at its source.
XNC pl IBIAS VSS VSS sg13_hv_nmos w=20u l=8u ng=2      $ 20 I_B, about 24 nA
XPL pl pl VOUT VOUT sg13_lv_pmos w=0.5u l=1u
XCL pl VOUT cap_cmim w=18.3u l=18.3u                  $ 0.5 pF

* BOOST INTO COMP2 TAIL
XSO so boost_b VOUT VOUT sg13_lv_pmos w=2u l=0.13u
XDO so boost so VOUT sg13_lv_pmos w=1u l=0.13u         $ half-size dummy
XPO tail pl so VOUT sg13_lv_pmos w=20u l=1u ng=2       $ 40 times the line, about 1 uA

* BOOST TIMER
* Ramp 1 runs while clk is high and ramp 2 while it is low, each reset while the other runs.
* The boost lasts until the running ramp crosses the NOR threshold.
XPB cb pl VOUT VOUT sg13_lv_pmos w=1.25u l=1u          $ about 60 nA
XSB1 rb1 clk_b cb VOUT sg13_lv_pmos w=0.3u l=0.13u
XNB1 rb1 clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSB2 rb2 clk cb VOUT sg13_lv_pmos w=0.3u l=0.13u
XNB2 rb2 clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB1 rb1 VSS cap_cmim w=10u l=10u                     $ 150 fF, about 1 us
XCB2 rb2 VSS cap_cmim w=10u l=10u
XPB1 mb rb1 VOUT VOUT sg13_lv_pmos w=0.15u l=0.5u
XPB2 boost rb2 mb VOUT sg13_lv_pmos w=0.15u l=0.5u
XNB3 boost rb1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XNB4 boost rb2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XPN boost_b boost VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNN boost_b boost VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* HOLD-OFF TIMER
* The same pair of ramps on a larger current. The hold-off must outlast COMP2's boosted
* release plus the stages' settling, and stay short enough to retrigger at the rate that
* 100 uA needs at 2.9 V. Each ramp meets an inverter that switches near V_OUT/2, so the
* threshold does not follow the NMOS threshold over the corners.
XPH ch pl VOUT VOUT sg13_lv_pmos w=2.5u l=1u           $ about 120 nA
XSH1 rh1 clk_b ch VOUT sg13_lv_pmos w=0.3u l=0.13u
XNH1 rh1 clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSH2 rh2 clk ch VOUT sg13_lv_pmos w=0.3u l=0.13u
XNH2 rh2 clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCH1 rh1 VSS cap_cmim w=6.3u l=6.3u                   $ 60 fF, about 0.25 us
XCH2 rh2 VSS cap_cmim w=6.3u l=6.3u
XPT1 low1 rh1 VOUT VOUT sg13_lv_pmos w=0.6u l=2u
XNT1 low1 rh1 VSS VSS sg13_lv_nmos w=0.15u l=2u
XPT2 low2 rh2 VOUT VOUT sg13_lv_pmos w=0.6u l=2u
XNT2 low2 rh2 VSS VSS sg13_lv_nmos w=0.15u l=2u
XPE1 expired low1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPE2 expired low2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNE1 expired low1 me VSS sg13_lv_nmos w=0.3u l=0.13u
XNE2 me low2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends boost_timer
