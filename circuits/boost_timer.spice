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
* The boost lasts until the running ramp crosses the NOR threshold. The keeper takes the ramp
* to V_OUT once boost starts to fall, so the NOR snaps. Without it the slow crossing, fed back
* through the output switch and the local line, stopped ngspice with timestep too small
* (loadstep, ff_hot, 2.9 V, 203 us).
XPB cb pl VOUT VOUT sg13_lv_pmos w=1.25u l=1u          $ about 60 nA
XKB cb boost VOUT VOUT sg13_lv_pmos w=0.15u l=8u       $ keeper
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

* BURST DETECTOR
* warm rises about 0.3 us after the boost has started and falls with it, so it is high only
* for toggles that follow another within the boost.
XPW cw pl VOUT VOUT sg13_lv_pmos w=1u l=1u             $ about 50 nA
XSW warm boost_b cw VOUT sg13_lv_pmos w=0.3u l=0.13u
XNW warm boost_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCW warm VSS cap_cmim w=4.4u l=4.4u                   $ 30 fF
XPWI warm_b warm VOUT VOUT sg13_lv_pmos w=0.6u l=2u
XNWI warm_b warm VSS VSS sg13_lv_nmos w=0.15u l=2u

* HOLD-OFF TIMER
* The same pair of ramps on a larger current. The hold-off must outlast COMP2's release plus
* the stages' settling, and stay short enough to retrigger at the rate that 100 uA needs at
* 2.9 V. The first release after a light-load event starts from COMP2's floor and takes about
* 0.3 us from the toggle, so the first hold-off is about 0.46 us, and inside a burst an extra
* copy shortens it to about 0.26 us. Each ramp meets an inverter that switches near V_OUT/2,
* so the threshold does not follow the NMOS threshold over the corners.
XPH ch pl VOUT VOUT sg13_lv_pmos w=1.4u l=1u           $ about 65 nA
XPX cx pl VOUT VOUT sg13_lv_pmos w=1.3u l=1u           $ about 60 nA within a burst
XSX ch warm_b cx VOUT sg13_lv_pmos w=0.3u l=0.13u
XSH1 rh1 clk_b ch VOUT sg13_lv_pmos w=0.3u l=0.13u
XNH1 rh1 clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSH2 rh2 clk ch VOUT sg13_lv_pmos w=0.3u l=0.13u
XNH2 rh2 clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCH1 rh1 VSS cap_cmim w=6.3u l=6.3u                   $ 60 fF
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
