* boost_timer: COMP2 tail boost and retrigger hold-off, both restarted by every edge of clk_arb
.subckt boost_timer VOUT VSS IBIAS clk tail expired pfm_event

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
* The normal boost (timed) lasts until the running ramp crosses the NOR threshold. The keeper
* takes the ramp to V_OUT once timed starts to fall, so the NOR snaps. Without it the slow
* crossing, fed back through the output switch and the local line, stopped ngspice with
* timestep too small (loadstep, ff_hot, 2.9 V, 203 us).
XPB cb pl VOUT VOUT sg13_lv_pmos w=1.25u l=1u          $ about 60 nA
XKB cb timed VOUT VOUT sg13_lv_pmos w=0.15u l=8u       $ keeper
XSB1 rb1 clk_b cb VOUT sg13_lv_pmos w=0.3u l=0.13u
XNB1 rb1 clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSB2 rb2 clk cb VOUT sg13_lv_pmos w=0.3u l=0.13u
XNB2 rb2 clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCB1 rb1 VSS cap_cmim w=10u l=10u                     $ 150 fF, about 1 us
XCB2 rb2 VSS cap_cmim w=10u l=10u
XPB1 mb rb1 VOUT VOUT sg13_lv_pmos w=0.15u l=0.5u
XPB2 timed rb2 mb VOUT sg13_lv_pmos w=0.15u l=0.5u
XNB3 timed rb1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XNB4 timed rb2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XPTI timed_b timed VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNTI timed_b timed VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* EXTENSION WINDOW
* A third ramp starts when timed falls and closes the window about 0.7 us later, 1.5 us
* after the toggle. Its keeper makes open snap, for the reason given at the boost timer. The
* ramp and open both cross slowly, so their inverters are long to keep the crowbar charge
* small.
XEP ce pl VOUT VOUT sg13_lv_pmos w=0.5u l=1u           $ about 24 nA
XEK ce open VOUT VOUT sg13_lv_pmos w=0.3u l=1u         $ keeper
XES re timed ce VOUT sg13_lv_pmos w=0.3u l=0.13u
XEN re timed VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XEC re VSS cap_cmim w=3.6u l=3.6u                     $ 19 fF, about 0.7 us with the inverter's gates
XEPI open re VOUT VOUT sg13_lv_pmos w=0.3u l=4u        $ XPT1's ratio at a quarter of its current
XENI open re VSS VSS sg13_lv_nmos w=0.15u l=8u

* BURST LATCH
* x follows pfm_event, inverted, while timed is high and holds while the window is open, so the
* boost outlasts timed only when COMP2 still reports V_OUT low at timed's end. The input stage
* is clocked by timed, because an input that was always on stopped the load step with timestep
* too small on COMP2's slow light-load edge (ff_hot, 2.9 V). Both clocked stages leave x
* floating for the skew between timed and timed_b rather than glitching it. The NOR clears
* burst whenever the window is closed, which also gives the latch one operating point at rest.
* Gates are minimum size (lv, l=0.13u), which leaks less at ff_hot than longer channels.
XPF pf pl VOUT VOUT sg13_lv_pmos w=0.5u l=1u           $ about 24 nA, the crowbar limit
XSF px pfm_event pf VOUT sg13_lv_pmos w=0.3u l=0.13u   $ minimum, light on pfm_event
XPL2 x timed_b px VOUT sg13_lv_pmos w=0.3u l=0.13u
XNL2 x timed nx VSS sg13_lv_nmos w=0.15u l=0.13u
XNF nx pfm_event VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum, light on pfm_event
XPK1 k1 burst VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPK2 x timed k1 VOUT sg13_lv_pmos w=0.3u l=0.13u
XNK2 x timed_b k2 VSS sg13_lv_nmos w=0.15u l=0.13u
XNK1 k2 burst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPCI closed open VOUT VOUT sg13_lv_pmos w=0.3u l=2u    $ long, open falls slowly
XNCI closed open VSS VSS sg13_lv_nmos w=0.15u l=4u
XPC1 mc x VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPC2 burst closed mc VOUT sg13_lv_pmos w=0.3u l=0.13u
XNC1 burst x VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNC2 burst closed VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BOOST
XPG1 mg timed VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPG2 boost_b burst mg VOUT sg13_lv_pmos w=0.3u l=0.13u
XNG1 boost_b timed VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNG2 boost_b burst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPN boost boost_b VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNN boost boost_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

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

* EXPIRED LATCHES
* Each phase has its own latch, set by its ramp's inverter and held clear while clk is in the
* other phase, so expired is cleared only by the next toggle and cannot end short when a toggle
* meets a crossing. A set and a clear within a gate delay of each other can still leave a
* runt. Gates are minimum size, and the NAND keeps its 0.3 um NMOS.
XPD1 d1a clk_b VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPD2 done1 low1 d1a VOUT sg13_lv_pmos w=0.3u l=0.13u
XPD3 done1 done1_b d1a VOUT sg13_lv_pmos w=0.3u l=0.13u
XND1 done1 clk_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND2 done1 low1 d1b VSS sg13_lv_nmos w=0.15u l=0.13u
XND3 d1b done1_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD4 done1_b done1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XND4 done1_b done1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD5 d2a clk VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPD6 done2 low2 d2a VOUT sg13_lv_pmos w=0.3u l=0.13u
XPD7 done2 done2_b d2a VOUT sg13_lv_pmos w=0.3u l=0.13u
XND5 done2 clk VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XND6 done2 low2 d2b VSS sg13_lv_nmos w=0.15u l=0.13u
XND7 d2b done2_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPD8 done2_b done2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XND8 done2_b done2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPE1 expired done1_b VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XPE2 expired done2_b VOUT VOUT sg13_lv_pmos w=0.3u l=0.13u
XNE1 expired done1_b me VSS sg13_lv_nmos w=0.3u l=0.13u
XNE2 me done2_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends boost_timer
