Design notes
============

Each entry is a failure met while designing, with its cause and the fix that we kept.

Power path
----------

- **Dead times all read 0 at first.** A ``meas ... when v(g1)=lo`` in the control section takes no
  vector as its level, so the measure failed silently and left 0. The level is now substituted
  with ``$&lo``, and ``vdd`` reaches the control section through ``.csparam``.
- **Gate-side charge was 1.41 pC a toggle in the first cut.** The nonoverlap took 0.77 pC of it,
  from crowbar current in the NOR while its RC input fell slowly, plus a 54 fF delay capacitor.
  We added a weak PMOS (0.3/1.5 um) on the NOR's feedback input, cut the delay capacitor to 10 fF
  with about 400 kOhm, took the hv PMOS to their 0.40 um minimum length, sized the switches to
  about 900 Ohm instead of 600 to 800 Ohm and shrank the driver. The power path bench then gave
  0.52 pC at tt.
- **Decap falls to 0.72 nF at 10 MHz.** The PSP model's gate resistance (about 23 Ohm a device)
  gives a 5 ns corner. Halving L or changing ng did not move it. We kept it, because it is far
  below the 40 to 75 ns settling of a charge packet.
- **Gate lines over budget with 120 fF of top-level wire.** The first top cell put 1.5 mm of wire
  on each gate line, which took the gate charge to 1.24 pC against the 1 pC budget. The switches
  are placed in one row beside the drivers, so the top cell now carries only the run to the
  sense core's C_L switches.

Sense path
----------

- **Wide lv fingers.** A single-finger lv PMOS of w=40 or 80 um showed a higher V_SG than a 10 um
  finger in the kit's models. Fingers are kept at 10 um or less with ``ng``.
- **COMP2 delay at 1 uA was 164 ns.** The first-stage mirror nodes carried too much gate. The
  mirrors went to 0.4/12 um (still W/L 1/30) and the PMOS mirror to 2/2 um, and later the output
  limiter to 0.15/4.5 um, which gave 120 ns at tt and 109 ns at ss_cold. ff_hot stays at 144 ns
  after the hysteresis below.
- **COMP2 chattered three to four times at its trip point.** Kickback through the reference's
  1 MOhm source impedance did it, at 75 nA and at 1 uA of tail. Every rising edge toggles the
  stages, so the PMOS mirror of the first stage was split, and a switched 7.5 % branch now gives
  3 to 4 mV of hysteresis on the release side only. A slow ramp gives one edge each way at every
  corner and both tails.
- **I_ADP at 5 MHz and ss_cold was 15.9 % low.** The I_ADP copy sat near triode with COMP2's tail
  node close to V_OUT. The source and its copy went from W/L 2 to W/L 4, which gave -9.9 %.
- **I_ADP at ff_hot and 10 kHz read 14 % high.** X settled 38 mV above V_REF2 at the end of g1
  (lcm bench at ff_hot and 10 kHz, extracted core, before commit acd7e19: 7.71 nA against
  6.76 nA, +14.05 %). Two effects gave the offset. At 70 C the OTA's lv NMOS loads of W/L 1/10
  leaked as much as the 2 nA a side that the OTA carries at 10 kHz, and the leak grows with V_DS,
  so the mirror onto pd (near V_OUT) ran 0.8 nA ahead of the one onto vi (0.26 V). That held vn
  17 mV above vcm (DC operating point of the extracted core with vi forced). The sampled plate sb
  also has about 21 fF of wiring and junctions against C_I's 9 fF, and it carries C_sb (vn - vcs)
  into vn each cycle, so X takes about three times the OTA's offset. The sources and copies
  themselves agreed within 0.3 % at that current, and vn leaked only 30 fA. The loads XM5 to XM8
  are now hv NMOS of 4/4 um, which brings the offset at that point to 1.1 mV (0.4 to 2 mV over
  tt, ss_cold and ff_hot from 7 nA to 4 uA). The same run then reads +3.03 % (commit acd7e19,
  6.97 nA).
- **I_ADP at 5 MHz and ss_cold read -11.9 % (CI).** With X at 0.3 V and COMP2's tail at 0.85 V,
  the source saw 0.66 V across it and its copy 0.12 V, and the copy gave 11 % less current at
  4.1 uA (DC operating point, extracted core). A wider pair does not cure it (W/L 8 and 12 gave
  8 and 7 % less). The X side now feeds X through the cascode XMK (lv PMOS 5/1 um, gate on
  V_REF2), whose source follows V_REF2 by about the V_SG that COMP2's tail keeps above V_REF1. Both
  sides then agree within 2.2 % from 5 nA to 4.6 uA at ss_cold and ff_hot. Both devices now run
  near triode at ss_cold and 5 MHz, so the loop has less gain there. In the lcm bench at that
  point (extracted core, commit acd7e19) I_ADP came within +0.20 % of f C_L V_REF2, but the loop
  settled in 405 cycles, which the 2,000 cycles after the step could not show five times over,
  and the measurement refused the run. The 5 MHz runs now hold 1,000 cycles before the step and
  2,600 after it, and the same point reads +0.59 %, with 0.17 % ripple, no overshoot and settling
  in 412 cycles (commit 62e8314, the signoff deck of that corner run as a copy at that one rate).
  At ff_hot and 5 MHz (``signoff sim`` at commit acd7e19, extracted core) it reads +0.69 %, with
  0.37 % ripple and 0.06 % overshoot. At tt it reads -0.09 % at 5 MHz (``signoff sim`` at commit
  57088c0) and +0.91 % at 10 kHz, with 12.1 % ripple and 8.1 % overshoot (the signoff deck of
  that run as a copy at 10 kHz). The other rates (100 kHz and 1 MHz at every corner, and 10 kHz
  at ss_cold) were not rerun after these changes.
- **COMP2 stays at "V_OUT low" with a tail of a few microamps.** The NMOS loads of W/L 1/30 need
  about 0.8 V at 2 uA a side, which leaves the input pair no headroom under its tail, and the
  first stage has no gain. In the COMP2 delay block bench (tools/blocksim, schematic COMP2 of
  commit 383d2f1, with the third device's tail also set to 2.5, 3.5 and 4.5 uA in copies of the
  deck) COMP2 decides correctly with 2.5 uA of tail at tt, ss_cold and ff_hot, and with 3.5 uA only
  at ss_cold. With 4.5 and 6.6 uA the output stays high at all three corners, with d1 and d2
  within 5 to 25 mV of the tail (6.6 uA: 0.96 to 0.98 V). The largest current that the monitor
  pushes into iadp, from DC operating points of the extracted core with X forced to 0.1 V (slew
  copy fully on) and I_B = 1.2 nA, is:

  =========================================  ======  ========  ======
  Current into iadp (uA)                     tt      ss_cold   ff_hot
  =========================================  ======  ========  ======
  Slew copy alone, source off                2.64    2.36      2.65
  Slew copy and the source at its 5 MHz      5.55    5.14      5.57
  =========================================  ======  ========  ======

  The source alone gives 3.4 to 4.1 uA at 5 MHz, so a clamp on the slew copy cannot keep the tail
  under 2.5 uA at that rate. The fix lies in COMP2's loads, and it is not made yet. Two hv NMOS
  diodes of 2/1 um beside the loads let COMP2 decide at 6.6 uA at all three corners (delay 75,
  28 and 160 ns, release 188, 361 and 188 ns at tt, ss_cold and ff_hot), but they add gate to d1
  and d2 and slow the 1 uA delay from 119 to 128 ns at tt and from 134 to 159 ns at ff_hot.
  Smaller diodes (1/1 and 1/2 um) still slow it and no longer decide at 6.6 uA.
- **The 10 kHz LCM bench ran far too long.** ngspice limits its step to the ``.tran`` step, so the
  bench took ``period/400``.
- **The LCM overshoot figure moves with the time step.** To shorten CI the lcm bench was run at
  ``period/100``, ``/200``, ``/400`` and ``/800`` (``signoff sim``, extracted core). I_ADP's error
  and ripple moved by 0.5 points or less between /200, /400 and /800 at every rate tried. The
  cycle-averaged overshoot after the 10 mV V_REF2 step did not converge:

  =====================  ======  ======  ======  ======
  Overshoot, %           /100    /200    /400    /800
  =====================  ======  ======  ======  ======
  tt, 10 kHz             4.25    4.26    4.25    5.11
  tt, 100 kHz                    14.22   2.85    15.74
  ss_cold, 100 kHz               8.21    15.65   9.76
  tt, 1 MHz              8.69    5.74    8.15    6.17
  tt, 5 MHz              2.76    0.10    0.08
  =====================  ======  ======  ======  ======

  The step of I_ADP is 3.3 % of its value, while I_ADP ripples 1.7 to 12 % within a cycle, so a
  cycle mean that moves by 0.06 % of I_ADP moves the overshoot by about 2 points. The spread may
  be numerical, from the charge spikes at the switch edges falling on different time points, but
  that was not shown. The highest reading of any step is 15.7 %, under the 20 % limit.
  ``period/200`` reads with /800 within 1.6 points in all four cases with both (/400 differs
  from /800 by up to 12.9 points) and takes about 35 % less CPU than /400 (7 against 10 minutes
  at 1 MHz, 12 against 19 at 5 MHz, at tt), so the bench was moved to it. In the whole CI run at
  ``period/200`` (commit e5421db) eleven of the twelve lcm runs passed, but at ss_cold and 5 MHz
  the measurement refused the run. I_ADP was still rising before the step (3.43 uA in the first
  cycle, 3.61 uA half-way, 3.64 uA at the step), and it reached 0.8 of its step 300 cycles after it, stayed
  there until cycle 1,100 and settled only at cycle 1,500, a settling of 1,009 cycles against the
  1,996 that the run holds. The same case settled within the run at ``period/400`` in the CI run
  of commit d0af3f7. Whether that plateau is the loop's or the integration's was not found, so
  the bench is back at ``period/400``, the step that every signed-off lcm figure so far comes
  from, and the time-step study stays open in signoff/pending. ``period/100`` misread the 5 MHz
  overshoot and was not kept.
- **The LCM cycle means wandered after the step at ``period/400``.** A later look at the CI run of
  commit 6c3ab36 showed that, up to 1 MHz, the cycle means go on wandering after the loop has
  settled, by up to 7 % of the step at tt and 100 kHz, and the 4.33 % overshoot read there was the
  highest point of that wander at cycle 938, not the loop's peak. ngspice caps its step at the
  .tran step, so at ``period/400`` it takes hundreds of steps through the flat part of each phase.
  That each of them adds an error to the integrator's charge is likely but was not shown. At
  ``period/100`` (``signoff sim`` of the lcm bench, extracted core, commit 2661962 with the
  bench's changes) the same runs rise, peak once and stay within 1 % of the step from cycle 300 on
  at 10 and 100 kHz, so the bench now steps at ``period/100`` up to 1 MHz, with 57 % fewer points
  at tt. The readings moved (CI run of commit c0ef07c against that of commit 6c3ab36): at tt the
  overshoot is 3.8 % at 10 kHz (8.1 % before) and 10.1 % at 100 kHz (4.3 %), and at ss_cold and
  100 kHz 19.74 % (15.59 %), 0.26 points inside its limit. The peak still moves with the step at
  100 kHz (ss_cold, same start: 19.74 % at /100 in that CI run, 12.17 % at /50 in a ``signoff
  sim`` run), and at 1 MHz the cycle means wander by up to 3 % of the step at /100 and at /400, so
  the study stays open (signoff/pending).
- **The LCM bench started 8 to 10 % away from its final current at ss_cold and ff_hot.** The start
  took C_L at its typical 2.5 pF, while the corners' MIM capacitance per area moves it by 10 %,
  and at 5 MHz, where the loop settles slowly, that took about 1,000 cycles to settle before the
  step. The start now takes the corner's capacitance per area, which puts it within 2.5 % (ss_cold
  and ff_hot at 100 kHz and 5 MHz), and the bench settles 200 cycles before the step (500 at
  5 MHz) in place of 300 (1,000). With the start moved, Newton missed the operating point at
  ss_cold and 10 kHz and ngspice's transient fallback started I_ADP at 300 nA, which the bench's
  drift check refused. The V_SG guess now takes the same capacitance, and Newton converged at all
  twelve points.
- **The monitor's I_ADP overshot 114 to 2,452 % after a V_REF2 step, and rippled 74 % at
  10 kHz.** The continuous-time loop around the source crossed near f at low rates, because the
  OTA's fixed floor set its bandwidth, and every loop that settles in a few cycles passes the
  C_S times 10 mV of the step through the source's copy. With C_S = 20 C_L the I_ADP overshoot
  is about C_S / (C_L f tau), so the loop must take 100 cycles or more at every rate, which a
  continuous-time OTA can only do with femtoamp currents at 10 kHz. The source is now driven by
  a switched-capacitor integrator: once a cycle C_I (X - V_REF2) moves onto C_F, the OTA holds
  vn, and vi sets the source current through an hv NMOS and a diode from V_OUT. The loop's gain
  a cycle is set by C_I / C_F (10 fF / 4.17 pF) and does not depend on f.
- **A bang-bang slew boost on the source diode made the loop relax.** The first cut added a fixed
  current to the diode while a comparator saw X 45 mV low. The boost overshot X by 100 mV, the
  integrator took that as a positive error, and after a few hundred cycles the boost carried the
  load in bursts (lcm bench, schematic, tt, 10 kHz: error +20 %, ripple 62 %, overshoot 664 %).
  The boost is now proportional and current-mode: the excess of the comparator's X side over its
  reference side leaves through an hv diode, and two hv copies 400 times larger feed X and iadp
  equally, so it adds no error to I_ADP and fades out as the integrator takes over. After a step of
  the clock from 33 kHz to 2.8 MHz, I_ADP reaches 67 % of its value 400 us later within the 40 us
  hold (LCM slew block bench, schematic, tt and ss_cold).
- **The integrator had no operating point.** Its plates and vn connect only through switches that
  are off while both phases are low and through hv gates, which draw no current in the kit's
  models, so Newton failed and the pseudo-transient start left X at V_OUT. The lcm and slew
  benches tie the plates and vn for the first nanosecond only and add rshunt = 1e13 Ohm, without
  which the operating point also fails at ss_cold. The whole-converter benches will need the
  same, and their start must set vi as they now set the source gate.
- **A V_REF2 step went straight to vi.** With the OTA's reference on V_REF2 the virtual ground
  followed the step, vi followed vn through C_F, and X jumped 53 mV for a 10 mV step (lcm bench,
  schematic, tt, 10 kHz: overshoot 628 %). The OTA's reference is now vcm, a ground-referred
  diode level, and the plates swap between X and V_REF2 and between vcm and vn, so the charge
  a cycle is C_I (X - V_REF2) whatever vcm is.
- **vi rang and the loop ran away at 5 MHz.** The OTA closes around C_F as a follower, and with
  only 24 fF on vi it rang near 15 MHz against its mirror pole once the tail copy of I_ADP made it
  fast. vi now has 1 pF to ground. By hand the pair also had too little headroom, since NMOS loads
  of W/L 1/30 need about 0.64 V at 0.25 uA. The loads are now W/L 1/10, the pair is hv with W/L 20,
  and the tail copy is a quarter of the source. At 5 MHz (schematic, tt) the in-cycle ringing is
  gone and the ripple is 2.8 %.
- **The loop was three to six times faster at 1 and 5 MHz than at 10 kHz.** The plate charges went
  into vcm, whose diode has about 15 MOhm, so at 5 MHz vcm, and with it vn and vi, moved by about 0.75
  of the error (by hand) within a few cycles. That proportional path gave 34 % overshoot at 5 MHz (tt). The
  plates now swap to vcs, a matched diode level that the OTA does not see.
- **The lcm bench could not see a slow response.** It ran 60 cycles after the step and took the
  final value from the last quarter, so a loop settling in 100 cycles read an overshoot it does not
  have, and a late peak went unseen. The bench now runs 1,200 cycles after the step, the measurement
  prints the rise (63 %) and settling (within 20 % of the step, the overshoot limit) cycles, and it
  fails when the run is shorter than five settling times. An 800-cycle run at 5 MHz (schematic, tt)
  settled in 174 cycles and failed that check, which is why the run is 1,200 cycles.
- **I_ADP ripple at 10 kHz is a 1 ns spike.** At tt the 25 % peak-to-peak is a 1.8 nA dip of about
  1 ns at each phase edge, while the source gate moves 0.4 mV. The gate is kicked most likely by
  the retrigger timer's reset through its copies' gate-drain capacitance, and the copy passes the
  edge on through its own. The cycle mean does not move.

Sense core layout
-----------------

- **Metal1 area errors (M1.d) on the narrowest devices.** The drain via pad of 0.29 by 0.29 um
  merged with a drain strip of 0.26 or 0.30 um gave 0.084 to 0.086 um2 on COMP2's XM11
  (0.15/4.5 um) and XM8H (0.3/4 um), against 0.09 um2. The pads are now 0.39 um wide across the
  strip, which keeps 0.23 um to the next strip at the 0.13 um gate pitch.
- **The whole-converter start conditions would have missed the extracted core.** The measured
  pass sets X, the gate and the plates behind each cap_cmim's series resistor by name, and the
  extracted netlist is flat, with X as ``xlcm_x`` and the capacitors renumbered. ngspice only
  warns about an ``.ic`` on a node that does not exist and goes on. benches/whole.py now finds
  the capacitors on X and on the gate in the netlist in use and writes those lines itself.
- **I_ADP spiked by 545 nA at each g1 edge on the extracted core.** The lcm bench at tt gave a
  ripple of 10,768 % at 10 kHz and 1,120 % at 100 kHz, from about 0.7 fF between g1 and iadp
  and 0.6 fF from each phase to the integrator plates sa and sb, where the phase tracks ran
  beside the monitor's. The phases now have their own tracks below the others, 4 um apart, and
  the extraction shows at most 0.24 fF from a phase to X, sa or sb and none to iadp. That left
  5,265 % at 10 kHz, from 6.0 fF between iadp and C_L's switched plate (top) on the next track,
  so top now runs beside the phases, and the extraction shows no capacitance from iadp or tail
  to top, g1 or g2. The 10 kHz ripple at tt then fell to 83 %.
- **The lcm bench gave no value at 1 MHz with the first integrator monitor.** I_ADP's cycle
  means at tt still moved by about 0.5 % (4 nA of 800 nA) at the end of the 596 cycles after
  the V_REF2 step, on the schematic and on the extracted core alike, so measure/lcm.py found a
  settling time of 592 to 597 cycles and refused the run. At ss_cold it found the step 0.53 us into the run, because V_REF2 moved by
  more than 5 mV behind its 1 MOhm source as the switches started. The sense core's own row is
  therefore COMP2's offset, which does not depend on the monitor's settling.
- **The extracted integrator overshot 35 % at 10 kHz.** The lcm bench (tt, 10 kHz, extracted
  core) gave 35.1 % of overshoot and 83.4 % of I_ADP ripple. The plates sa and sb ran on
  neighbouring tracks of about 210 um from the left-edge columns to the switches at the right end
  of the NMOS row, and vn ran next to sa, so the netlist held 23.7 fF from sa to sb and 17.1 fF
  from sa to vn. Both act as C_I (10 fF), because sa moves by X - V_REF2 between the phases. We
  measured each group on a scratch copy of the extracted netlist in the same deck:

  ==========================================  ============  ==========
  Extracted netlist (lcm, tt, 10 kHz)         Overshoot     Ripple
  ==========================================  ============  ==========
  as extracted                                35.1 %        83.4 %
  every capacitor on sa and sb removed        1.0 %         82.0 %
  every capacitor on iadp removed (17.6 fF)   35.1 %        1.3 %
  only iadp to X removed (3.7 fF)             35.1 %        15.3 %
  ==========================================  ============  ==========

  The overshoot therefore comes from the plates, and the ripple from the jump of X by about
  15 mV at each g1 edge, which reaches I_ADP through the iadp wiring. The integrator switches
  (XS1 to XS6) now come first in the NMOS row, below C_I and next to the plate columns, so sa,
  sb, top, g1, g2 and vn end within 51 um of the edge. The plate columns and plate tracks run in
  the order top, VSS, sa, VOUT, sb, vcm, vn, so VSS and VOUT lie between the switched plates, and
  in the monitor's channel (1 um pitch) V_REF2 lies between sa and sb. iadp has the top track,
  next to pb_lv and two tracks from X. The extraction now gives 2.7 fF from sa to sb, under
  0.3 fF from sa to vn and from iadp to X, and 786 fF of wiring in all.
- **COMP2's late first decision came from n2.** We added the extracted capacitors of one group of
  nodes to the schematic COMP2 (nodes of the monitor taken as VSS) and ran the comp2_delay block
  bench at tt:

  ==============================================  ==========  =========
  Capacitors added                                20 nA       1 uA
  ==============================================  ==========  =========
  none (schematic)                                0.52 us     117 ns
  every COMP2 node (131 fF)                       1.29 us     220 ns
  d1, d2 and tail                                 0.62 us     133 ns
  n2, p1, hys, lim and the output                 1.18 us     203 ns
  n2 alone (15.2 fF)                              1.16 us     198 ns
  n2 to the output alone (3.7 fF)                 0.79 us     154 ns
  tap_a and VREF1                                 0.53 us     119 ns
  ==============================================  ==========  =========

  COMP2's NMOS sat left of its PMOS, after the monitor's, and n2 ran beside the output and p1 at
  0.8 um. COMP2 then got its own channel right of the monitor's, at 2 um pitch, with the output
  at the bottom and n2 on top so that their risers ran side by side only briefly. The second
  stage and the inverter came first on both rows and the NMOS started under COMP2's PMOS (the
  cell was 415.3 by 231.2 um). n2 carried 9.8 fF (5.4 fF to VSS, 0.6 fF to the output). With
  that extraction the same bench gave 0.94 us and 178 ns, and 0.83 us and 160 ns for n2 alone,
  so n2 still set most of the delay.
- **n2 crossed the whole channel.** In that layout n2 rose about 23 um from the NMOS row and
  dropped 10 um from the PMOS row to a 28 um track, and p1 did much the same. The second stage
  has therefore left the channel. Its NMOS (XM5, XM6, XM10 and XM11) sit in a band with its own
  ptap strip between the channel and the VOUT rail, right under their PMOS. XM5's drain lies under
  XM8H's and XM10's gate under XM9's, so each pair joins in one straight riser, and a short line
  over the VOUT rail picks up XM8's drain. n2 runs on 0.2 um Metal4 with no other net on that
  metal within 8 um. p1, hys, lim and the output are short local lines too, and the tail and the
  input pair now come first in the row, so pb_lv and the tail end before the band. The cell is
  409.1 by 231.2 um. The extraction of both layouts gives:

  ==========  ==============  ===========
  Node        Channel layout  Band layout
  ==========  ==============  ===========
  n2          9.8 fF          3.0 fF
  p1          12.2 fF         5.7 fF
  hys         4.3 fF          2.2 fF
  lim         2.1 fF          1.5 fF
  pfm_event   4.6 fF          1.6 fF
  d1          26.9 fF         25.2 fF
  d2          33.3 fF         30.9 fF
  tail        27.1 fF         26.5 fF
  ==========  ==============  ===========

  n2's 2.98 fF are 1.05 fF to VSS, 1.33 fF to VOUT (Metal4 over the N-well and the rail),
  0.21 fF to p1, 0.14 fF to hys, 0.10 fF to d1, 0.09 fF to the output and 0.06 fF to lim. About
  1.3 fF of it is the contacted gate bars and drain pads of the five devices, which the
  transistor drawing sets (extraction of a scratch copy with the pins left unrouted). The
  monitor's nets carry the same capacitance as before, and the wiring in all fell from 786 to
  767 fF. The comp2_delay bench at tt, with the extracted capacitors added to the schematic COMP2
  as above:

  ==============================================  ==========  =========
  Capacitors added                                20 nA       1 uA
  ==============================================  ==========  =========
  none (schematic)                                0.52 us     117 ns
  n2 alone, channel layout (9.8 fF)               0.83 us     160 ns
  n2 alone, band layout (3.0 fF)                  0.62 us     131 ns
  every COMP2 node, channel layout (117 fF)       0.94 us     178 ns
  every COMP2 node, band layout (100 fF)          0.70 us     145 ns
  ==============================================  ==========  =========

  n2 still adds 0.1 us to the first decision from the floor, about 32 ns a femtofarad.
- **The first band layout failed DRC.** A riser of 0.58 um between two via pads left a notch
  under 0.21 um (M2.b), and the output's Via2 stacks from XM9 and XM10, 0.05 um apart, merged
  into one oversized cut (V2.a). Every local line now lies at least 0.6 um from the pins it
  serves, and the output joins on Metal2 alone.
- **Figures of the present layout (extracted core, tt).** signoff/sense_core.toml passes with a
  COMP2 offset sigma of 2.27 mV (2.06 mV on the channel layout). No size changed, but the
  extracted netlist lists the devices in a new order, so the fixed seeds fall on other draws.
  The lcm bench
  (`signoff sim ... lcm --corner tt`) gives:

  ===========================  =============  ==========  ===========
  Run                          Overshoot      Ripple      I_ADP error
  ===========================  =============  ==========  ===========
  lcm, 10 kHz                  4.5 %          12.2 %      5.6 %
  lcm, 100 kHz                 12.8 %         1.9 %       3.2 %
  lcm, 1 MHz                   6.2 %          0.7 %       -1.2 %
  lcm, 5 MHz                   no value       no value    no value
  ===========================  =============  ==========  ===========

  The channel layout gave 4.4, 15.7 and 5.6 % of overshoot, 12.3, 1.9 and 0.7 % of ripple and
  5.6, 3.1 and -1.3 % of error at the same three rates, with its 1 MHz row from the
  configuration's deck run directly on the same extracted netlist. Of the nets that the monitor
  uses, only pb_lv changed (2.5 fF less). At 5 MHz
  measure/lcm.py still refuses the run, because I_ADP settles in 242 cycles and the run holds
  1,196 after the step, short of five settling times. Read with four settling times, the
  channel layout gave 0.01 % of overshoot, 0.29 % of ripple and an error of -4.7 %. The run ends
  too soon now that C_I carries little wiring (the longer bench below mends it).

  The load step (`signoff sim ... loadstep --corner tt --at vdd=...`) gives:

  ==========================================  ===========  ===========
  Figure                                      2.9 V        3.3 V
  ==========================================  ===========  ===========
  lowest window mean (vout_mean_low)          1.001 V      1.007 V
  highest window mean (vout_mean_high)        1.014 V      1.053 V
  ripple at 100 uA (ripple_100u)              41.6 mV      50.1 mV
  lowest V_OUT after the step                 0.929 V      0.923 V
  toggles a COMP2 event at 1 uA               1.22         1.67
  CPU minutes                                 14.2         7.9
  ==========================================  ===========  ===========

  Neither run stopped. On the channel layout the lowest V_OUT was 0.906 and 0.891 V and the
  ripple 44.6 and 163 mV, so ripple_100u is now met at 3.3 V, close to the 49 mV of the schematic
  core. The highest window mean at 3.3 V is now 1.053 V, the figure that the schematic core gives
  (see the 3.3 V light window under Merging the monitor, the layout and the control path), and
  misses its 1.04 V limit. The toggles per event miss 1.2 at both supplies. The ss_cold and
  ff_hot load steps were not run on this layout.
- **The monitor bench read a drift as a step response.** In the sign-off run of the channel
  layout (every corner) the loop was still approaching its current when V_REF2 stepped, 150 cycles after
  the start. At ff_hot and 5 MHz I_ADP fell by 26 nA over the last 37 cycles before the step, so
  the 10 mV step read as a fall of 14 nA and an overshoot of 20.3 %. Five of the twelve runs
  drifted by 19 to 180 % of their step over those cycles. The bench now runs 300 cycles before
  the step (700 at 5 MHz) and 2,000 after it at 5 MHz, and measure/lcm.py refuses a run whose
  cycle means move by more than a tenth of the step over the last quarter before it. With the
  new deck (`signoff sim ... lcm`, channel layout extracted) the 5 MHz runs give 0.06, 0.07 and 0.08 % of
  overshoot and I_ADP errors of -4.7, -11.9 and -1.0 % at tt, ss_cold and ff_hot, and ss_cold at
  1 MHz gives 3.4 % and -4.9 %.

Start-up path
-------------

- **The first ring never started from its DC point.** The benches give it an initial kick.
- **A ring starved on both edges had no gain at nanoamps**, and a ring starved only on its
  pull-downs gave an unpredictable slow rate and a 25 us fall at clk_ring. The ring was rebuilt
  with three stages starved on both sides, a small always-on copy of pb_hv for the slow rate, a
  large copy switched in by in_range low or ring_fast_hv, and a snapping edge chain with 6 fF of
  feedback. Edges are now a few ns in both modes.
- **The slow mode drew 48 to 52 nA.** A long inverter's slow edges made the output inverter draw
  crowbar current. Minimum-gate stages and the feedback capacitor brought it to 13 nA, still over
  the 10 nA aim.
- **The bias pre-charge stalled ngspice ("Timestep too small" on IBIAS).** The four-device stack
  and the switched shared diode were replaced by one hv PMOS of 0.3/800 um from VIN into IBIAS,
  gated by in_range, about 30 nA. The block benches still need ``trtol=1`` at tt and ss_cold, and
  the ff_hot ring bench still stops with the same message.
- **COMP1 answered microseconds late.** Its tail of about 5 I_B and its gain stage of 5 I_B
  could not move o1 and o2 within a microsecond on 9 mV at tap_b. The tail and the gain stage
  are now about 32 I_B each, the loads are 1/4 um, and the gain stage's NMOS is 1/1 um, so o1
  carries little gate. The hysteresis copy went from 0.3 to 0.2 of the reference branch. The
  range_edge block bench (tt) gives 0.59 us out of range and 0.87 us back in range for a step
  to 20 mV beyond each threshold, with thresholds of 0.881 and 0.906 V on a 2 mV/us ramp.
- **Each in_range edge kicked the nanoamp lines.** The pre-charge PMOS of 0.3/800 um switched its
  1 pF gate by VIN, and about 0.7 pC reached IBIAS at every edge, so every copy ran at a few
  percent or at many times its current for tens of us. No capacitor can absorb that charge. The
  pre-charge is now a mirror whose reference branch (a small switch and a long PMOS with a fixed
  gate) sits away from IBIAS. A pb_hv copy of 16 times feeds the mirror's PMOS diode from the other
  side, so the pre-charge stops once the lines carry about 1 nA. pb_hv is held to VIN by 1 pF,
  pb_lv stays held to V_OUT, and IBIAS keeps only its wire beside the pad's 1 pF. The ring's nb and
  pb lines carry no capacitor, and its two switches have half-size dummies on the opposite phases.
  In the range_edge bench (tt) pb_hv moves by 22 mV at the drop-out and by 9 mV at the return, and
  IBIAS rises by 65 mV while V_OUT stays out of range for 40 us.
- **The first self-stopping pre-charge stalled ngspice at the drop-out.** Its first form passed
  the mirror's output to IBIAS through an NMOS diode and let an IBIAS copy of 32 times take the
  current away. The range_edge bench stopped with "Timestep too small, trouble with node ibias"
  at 42.7 us and, after a capacitor on the diode's node, at 21.9 us. With the diode or the copy
  removed, the same deck ran through, so the stall sat in that tight loop around IBIAS. The copy
  now works on pb_hv at the mirror's PMOS diode. A later form with an rhigh resistor of 1.8 MOhm
  in the reference branch stopped the same way at 20.58 us, right where the switch lifted the
  resistor's top by VIN. The wrdata of the stopped run showed nothing else moving, so the
  resistor was replaced by a long PMOS with its gate at VSS, and the bench runs through.

Whole converter
---------------

- **No operating point with the arbiter in the circuit.** Gmin and source stepping end in NaN as
  soon as both the adc and the dac bridges are present, even with their outputs left unconnected;
  with either alone, or with fixed sources in place of the logic, the point converges. The
  benches now run in two passes (benches/whole.py): a steady-state pass with the arbiter's
  outputs held writes every node, and the measured pass holds all nodes at those values through
  its operating point and then runs the real logic.
- **Starting from ``uic`` collapsed V_OUT to 0.45 V.** ngspice's node dump holds no internal
  nodes of the PSP devices, so the decap's inner gate started at 0 V and took V_OUT's charge. The
  measured pass uses held initial conditions instead of ``uic``.
- **Every run took 2 ns steps.** ngspice caps the step at the ``tran`` step unless a maximum step
  is given, so the benches give 100 ns (200 ns at no load). The 10 uA run went from 94,000 to
  13,000 points.
- **V_OUT swung from 0.89 to 1.17 V at 10 uA.** The steady-state pass has no clock, so the
  monitor started with its source off and COMP2 ran on 1.2 nA: it decided 90 mV late and
  released microseconds late while the ring retriggered. Setting X alone did not help, because
  each cap_cmim's inner plate behind its 55 mOhm resistor kept the old voltage and pulled X back.
  The measured pass now sets X, the inner plates of C_S, and the source gate at the V_SG for the
  bench's load. The mean at 10 uA became 1.028 V.
- **"Timestep too small" at a slow ring edge.** The whole converter with no load stopped at
  0.2 to 2.3 ms, always while s2 ramped slowly in slow mode and the edge chain began to snap. The
  6 fF cap_cmim from clk_ring back to s2 (with the model's 55 mOhm series resistor inside the
  loop) was the cause: neither gear order 2, trapezoidal integration, rshunt, a looser reltol nor
  a 50 ns step cured it. The feedback capacitor was removed. The limited third stage alone now
  gives edges of 30 to 60 ns, but the slow mode draws 37 to 48 nA of VIN current against the
  10 nA aim. A Schmitt trigger in its place cured nothing and drew 44 nA.
- **One COMP2 event at no load pumped V_OUT from 0.99 to 1.18 V.** COMP2 on a few nA released
  tens of us after the toggle, and the ring retriggered every half period meanwhile. The retrigger
  timer in sense_core now delays every retrigger by a time that scales with COMP2's tail. At 1 uA
  a COMP2 event then gives one toggle (about 55 mV at 3.3 V).
- **V_OUT fell to 0.6 V after the 1 to 100 uA step.** COMP2 at its 1 uA tail decided 2.2 us
  after the step with V_OUT 180 mV low, the timer held the first retrigger for about 3 us, and
  COMP1 on its nanoamp bias tripped only at 0.63 V. Two fixes went in. The pb_lv line and the
  monitor's source gate are held to V_OUT by capacitors, because at 90 mV/us their 1.2 nA
  drivers could not follow V_OUT, and every lv copy's V_SG (so COMP2's whole tail) collapsed
  during the droop. COMP2's floor went from one to 40 I_B, about 50 nA, which costs about 20 nA
  at the input at no load (118 nA measured at tt). The step response after these fixes is in the
  load-step rows.
- **ngspice still stops with "Timestep too small" in long whole-converter runs.** In the CI run it
  stopped the load step at tt and at ff_hot (3.3 V) and the start-up at ss_cold and ff_hot. A
  retry with a 70 ns maximum step carried the tt load step through, but signoff voids a command
  whose output names the stop, and two of the other three stopped again, so the retry was taken
  out. The cause is not found yet.
- **Light-load windows held too few COMP2 events.** After the measured pass's first toggles, a
  150 us window at 1 uA held one COMP2 event at ss_cold and 3.3 V. The light windows are now
  300 and 200 us, and a window needs one whole PFM period.
- **The 1 to 100 uA step still fell to 0.58 V (loadstep, tt, 2.9 V).** COMP2 on its floor fired
  0.75 us after V_OUT crossed 1.0 V and then stayed high, and the retrigger timer, whose ramp ran
  on a quarter of the floor because I_ADP was a few pA, let a ring edge through only 1.7 and
  3.1 us after each toggle. A hold-off alone cannot serve both the step and the single toggle of a
  light-load event, so COMP2's release was made fast instead. The timer left sense_core for a new
  top-level cell, boost_timer, which is restarted by every edge of clk_arb. It adds about 1 uA to
  COMP2's tail for about 0.9 us after every toggle, and its hold-off ramp sets expired. The arbiter
  now toggles again on each rising edge of expired while pfm_event is high, so the retrigger rate
  follows the hold-off and not the ring's phase. The ring retrigger stays as a fallback. The
  boost_timer block bench gives, at tt, ss_cold and ff_hot, 1.01, 1.09 and 0.87 uA of boost and
  1.6, 1.3 and 2.9 pC from V_OUT a toggle, with 31 to 43 nA of standing current.
- **A 2 uA boost jammed COMP2 high.** With I_ADP near 1.5 uA after some microseconds of fast
  toggles, 2 uA more took the tail past 3 uA. The first-stage mirrors (W/L 1/30) then need more
  V_GS than V_OUT leaves, and COMP2 stayed high with V_OUT at 1.04 V in a shortened load-step
  deck (tt, 2.9 V), so the retrigger pumped V_OUT up. The comp2_delay bench at tt gives a release
  of 101 ns at 2 uA of tail and 129 ns at 3 uA, against 138 ns at 1 uA. The boost is now 1 uA.
- **The boost and hold-off spread four times over the corners.** A boost reference through rhigh
  from V_OUT or from VIN, and an RC hold-off ramp through rhigh, all follow rhigh's wcs and bcs
  sheet (1,700 and 1,020 Ohm/sq) and its temperature coefficient. In the boost_timer bench the
  hold-off came to 300, 162 and 70 ns (ss_cold, tt, ff_hot), or 830, 425 and 199 ns, while COMP2's
  release tracks its tail current. Both now come from a local line, a 20 I_B copy of IBIAS into
  its own diode (0.5 pF to V_OUT), so they follow I_B. The hold-off ramps meet inverters that
  switch near V_OUT/2. The block bench now gives a first hold-off of 391 to 454 ns and 232 to
  279 ns within a burst.
- **Every light-load event gave two toggles.** COMP2 released about 0.28 us after a light-load
  toggle, because its first release starts from the floor, and a 0.28 us hold-off let expired
  retrigger just before it (loadstep, tt, 0.19 to 0.3 us from toggle to retrigger). A burst
  detector in boost_timer now lengthens the first hold-off after an idle boost and keeps the
  short one within a burst.
- **No operating point with boost_timer in the circuit.** The boost's source node and the
  running ramps sit at V_OUT with their sources off, and gmin and source stepping failed. The
  steady-state pass sets them with ``.nodeset`` at V_OUT (benches/common/steady.spice).
- **"Timestep too small" at 203 us in the light window (loadstep, ff_hot, 2.9 V).** ngspice gave
  no node. An ASCII dump of every vector up to the stop showed boost_timer's boost node falling
  from 0.87 to 0.68 V while ramp 2 crossed the NOR threshold at about 1 V/us, and nothing else in
  the converter moving. The output switch and the local line closed a loop back onto the ramp
  current in that crossing. A keeper on the boost ramp, gated by boost, now makes the NOR snap.
  The stop reported under R3-4, at COMP1's edge with V_OUT falling slowly at 10 uA, was not
  reproduced on the landed circuit. Two stops were then left open at ff_hot, both closed later by
  the rail-switch ring (below). The start-up stopped at
  56.5 us, where the dump shows only the ring moving (n3 rising from 0.18 to 2.16 V and the
  edge chain's s1 starting to fall), the place of the earlier slow-edge stops. The ring_switch
  deck stopped 2.5 us after its fourth request with trouble named at IBIAS while the fast ring runs. The three stops we met while building this path (above and
  under Start-up path) each sat at a node that a slow analog edge crossed inside a loop, and each
  went away with the circuit change named there, with no change of tolerance.
- **Run cost after the fix.** The load step takes 62,000 to 105,000 time points, 66 to 148 stage
  toggles and 5.0 to 9.1 CPU minutes (loadstep, tt, ss_cold and ff_hot at 3.3 V, tt and ss_cold
  at 2.9 V), against 17.6 to 26 before, because the 40 us hold no longer relaxes between RING and
  a stalled PFM. Its ``minutes`` key is now 20. The start-up at tt took 36.7 CPU minutes with
  821 toggles (533 points a toggle). About 700 of those toggles fall between 70 and 130 us, where
  COMP2 stays high with V_OUT at 1.17 V (see the start-up row in signoff/pending), so the start-up
  stays over the 25 minutes until that is fixed. At ss_cold it settles in 120.5 us with 285
  toggles in 15.5 CPU minutes. A first ss_cold start-up, before the boost keeper, stopped with
  timestep too small at 150 us.
- **The load step at ff_hot and 2.9 V timed out on a slower machine.** On a machine where every
  bench took 1.4 to 2 times as long (CI run of commit aba3c4f), that run passed the bench's
  40-minute time-out, with eight runs sharing eight cores. It had not stopped: its deck, rerun
  alone in ngspice, took 30.7 minutes, about 20 of them in the 40 us at 100 uA, where the stages
  toggle every 0.26 us from 301.2 us on, and it gave the figures of the earlier runs. The load-step
  and monitor benches now have 90-minute time-outs, and at commit c60a965 the run took 36.7 CPU
  minutes in CI.
- **CI did not finish within its 120 minutes on two cores.** The sign-off holds about 700 to 800
  CPU minutes on the slower machine (partial CI run of commit f6b5504, eight runs sharing eight
  cores): over 300 in the twelve monitor runs (one unfinished), 177 in the six load steps, 82 in the six
  efficiency runs, 58 in the three start-ups, 85 in the 60 COMP2 offset samples of both
  configurations and about 70 in the model bench and its planted fault. The offset deck now
  steps at 200 ns in place of 20 ns (one sample at tt: -1.3240 against -1.3232 mV, 10.4 against
  52.9 s; the 30 samples' sigma 2.193909 against 2.193923 mV). Looser simulator tolerances in the
  whole-converter decks, the largest cost, stopped runs with a time step too small, and monitor
  runs up to 1 MHz with 500 cycles after the step in place of 1,200 read the overshoot up to 2.4
  points lower; neither was kept (Appendix: simulation cost trials). Three changes followed. The
  stage-switch row and its planted fault read a bench of their own, the model bench's power deck
  alone (half a minute for three corners in place of about 18 CPU minutes a corner). The monitor
  runs step at ``period/100`` up to 1 MHz and start from the corner's C_L, so that they settle
  before the step in 200 cycles (500 at 5 MHz), with about 60 % fewer points up to 1 MHz (Sense
  path). The start-up runs to 200 us in place of 260 us, 29 % fewer points, and its measurement
  now refuses a run in which V_OUT leaves its band within the final 40 us window. The figures of
  these runs are in the README (Simulation cost).
- **Load-step rows, attempt by attempt.** All figures are schematic runs of the loadstep bench.

  - First attempt, 1 uA boost and a single 0.28 us hold-off: at tt the lowest window mean was
    0.999 V (2.9 V) and 1.007 V (3.3 V), the ripple 52 and 45 mV and the lowest V_OUT after the
    step 0.932 and 0.909 V. The highest window mean at 3.3 V was 1.073 V, with 2.2 and 2.5 toggles
    per COMP2 event in the light windows.
  - Second attempt, burst-dependent hold-off: light-load events now give one toggle each (tt,
    3.3 V, events at 164, 220, 275 and 518 us). The 3.3 V light window still reads 1.073 V at tt
    and 1.057 V at ss_cold, from a COMP2 event at V_OUT 1.03 V some microseconds after the step
    back and from the events at the start of the measured pass. At ss_cold 2.9 V and ff_hot 3.3 V
    every load-step row was met (ripple 62 and 143 mV, lowest V_OUT 0.935 and 0.899 V).
  - Third attempt, keeper on the boost ramp: ff_hot 2.9 V runs through and meets every load-step
    row (0.995 to 1.015 V, 59 mV, lowest V_OUT 0.922 V). At tt this version gives 1.000 to
    1.014 V, 62 mV and 0.934 V at 2.9 V (1.22 toggles per event), and 1.007 to 1.074 V, 45 mV and
    0.909 V at 3.3 V, so the 3.3 V light window still misses. The ss_cold runs were not repeated.

  At tt and VIN 3.0 V the efficiency bench gives 61.3 % at 10 uA and 65.5 % at 100 uA with a mean
  of 1.005 V at 10 uA, and the noload bench 160 nA. The boost's 1.4 to 2.9 pC a toggle from V_OUT
  and COMP1's larger stages account for the change from 64.6 % and 118 nA.
- **The whole-converter benches started the monitor at twice its current.** The steady-state
  pass drew C_L V_REF2 a toggle from X, while C_L is charged once a clock cycle of two toggles,
  so the measured pass began with I_ADP, and every V_OUT copy of it, at twice the settled value.
  The monitor settles over 40 to 60 cycles, longer than the efficiency bench's 20 periods, so its
  figures carried the excess. The model bench's comparison showed it. The start now draws
  C_L V_REF2 a cycle (benches/common/monitor_dc.spice).


Merging the monitor, the layout and the control path
----------------------------------------------------

- **Every whole-converter bench lost its operating point with the integrator monitor.** The
  steady-state pass holds the clock with g2 high, so vn, the integrator's virtual ground, had no
  DC path and C_L drew nothing from X. A first tie of sa to X also pulled V_REF2 to X through
  the g2 switch (V_REF2 read 0.53 V). The pass now draws C_L's mean current at the bench's starting
  load from X and ties vn alone at vcm + X - V_REF2, with rshunt = 1e13 Ohm, in that pass only
  (benches/common/monitor_dc.spice). At tt and 10 uA it leaves X at 0.3027 V, vn 2.7 mV above
  vcm and the source's V_SG at 0.319 V, as the source's DC sweep predicts for 180 nA. The measured
  pass starts from all of it, so the separate start conditions for X and the source gate were
  removed.
- **COMP2 decides about 1.5 us after V_OUT crosses 1.0 V on the extracted core.** The load step at
  tt (signoff sim, loadstep) gives a lowest V_OUT of 0.873 V (2.9 V) and 0.865 V (3.3 V) and a
  3.3 V ripple of 201 mV on the extracted core, against 0.941 V, 0.937 V and 49 mV with the
  schematic core (`--schematic`) in the same design. V_OUT relaxes between bursts because each
  first decision on COMP2's floor comes late. The extracted wiring (896 fF in all) loads the
  nanoamp nodes of COMP2's first stage and its current-limited inverter: the extracted netlist of
  the CI run carries 30 and 38 fF of wiring on d1 and d2, 15 fF on n2 and 14 fF on p1, none of which
  the schematic has. The measurement that found n2 and the layout change that followed are under
  Sense core layout.
- **The 3.3 V light window reads 1.053 V on the schematic core and 1.018 V on the extracted one.**
  The slower extracted COMP2 fires later after the step back, so the excess toggles that lift the
  schematic's light window (1.7 toggles a COMP2 event at tt) are fewer. Neither figure is a fix.
- **"Timestep too small, trouble with node ibias" at ff_hot is a NaN in the Newton solution.**
  With ngspice's debug messages on (``set ngdebug``) the ring_osc block bench at ff_hot with wcs
  passives (stop at 3.68 us) and the range_edge bench at ff_hot (33.66 us) both report that the
  solution at ibias is NaN before the step collapses. A NaN fills every node coupled to the one
  where it starts, and ngspice names the first of them in its node order, which is ibias in these
  benches. IBIAS itself is not in trouble. In a scratch deck of the ring alone a 1 pF, 1 GOhm
  node placed ahead of the ring and tied to nb through 1e15 Ohm took the name instead.
- **The ring stops without the bias.** The ring alone, in fast mode on ideal supplies and an ideal
  2.83 V in place of pb_hv, stops after 0.15 us with ff models at 70 C and after 27.5 us at
  27 C, and runs 200 us with tt models at 27 C. The XPO results were misleading. Removing XPO
  lets the ring_osc bench run through, but the range_edge bench at ff_hot still stops without it
  (34.7 us), and so it does with the ring moved onto an ideal pb_hv (21.8 us). Every small change
  of the circuit moves the stop time, so a change that makes one bench run proves little.
- **The model's impact-ionization term sets the NaN.** We switched single current terms off in
  the kit's hv PSP cards for every hv MOSFET of a scratch copy (table below). Only the
  impact-ionization switch removed the stops. Turning it off for one part of the ring alone
  (the line devices, the three stages or the edge chain) did not help, so several devices reach
  the hazard. A DC sweep of an hv NMOS of 0.3/0.45 um with 1.5 V of gate (ff, 70 C) gives an
  avalanche current of 1e-139 A at 2 uV of V_DS and 6e-184 A at zero, close to the smallest
  double. We read the NaN as an overflow in that term's derivatives when a starved ring node
  brings a device to V_DS near zero, but ngspice does not name the device, and the reading is not
  proven.

=================================  ===========================  ================================
Scratch run (schematic)            Change                       Result
=================================  ===========================  ================================
ring alone, ff, 70 C               none                         stop at 0.15 us
ring alone, ff, 70 C               GIDL off                     stop at 22.4 us
ring alone, ff, 70 C               junction model off           stop at 0.15 us
ring alone, ff, 70 C               gate current off             stop at 0.15 us
ring alone, ff, 70 C               induced gate noise off       stop at 0.15 us
ring alone, ff, 70 C and 27 C      impact ionization off        runs 200 us
ring_osc bench, ff_hot_wcs         impact ionization off        runs through
range_edge bench, ff_hot           impact ionization off        runs through
range_edge bench, ff_hot           GIDL off in every hv PMOS    stop at 25.8 us
=================================  ===========================  ================================

- **The NaN grows out of a Newton overshoot, not out of an underflow.** We built the kit's PSP 103
  source a second time with OpenVAF, with prints of each device's terminal voltages, its avalanche
  current and that current's derivatives, and loaded it in place of the kit's model in scratch runs
  only. At every bias that the circuit reaches, V_DS of microvolts included, the avalanche current
  and its derivatives stay finite (about 1e-131 A/V at 10 uV), so the reading above is wrong. Each
  stop that we traced starts with one Newton iteration that throws an inner node of a starved stage
  past its rail. In the ring alone (ff, 70 C) b2 went from 0.198 to -0.896 V, in the ring_osc bench
  (ff_hot with wcs passives) b4 went from 0.53 to -1.98 V, and in the range_edge bench (ff_hot) a4
  went from 3.05 to 3.98 V. With the switch at the stage output, its source followed the slow ring
  input. When the input cut the switch off, that node was left a few hundred mV off its rail with
  only a saturated starving device and about 2 fF on it, and the linear step from there overshot by
  volts. The PSP source has no limiting, and in our traces each retry of a rejected step started
  from the last iterate, so the following iterations reach tens of volts. From about 10 V on, the
  hv avalanche term passes several times the channel current (the PMOS cards give A1 near 48 and
  A2 near 39 V), and the iterates grow to 1e10 V and a NaN within that one step. With the avalanche
  term off the same excursions recover, which is why only that switch removed the stops.
- **Switches at the rails and capacitors on the inner nodes.** Stages 1 to 5 (the device numbers of
  the ring and its edge chain) now have their switches at the rails and their starving devices at
  the output, and stage 6 has its PMOS switch at VIN. An inner node then sits between a switch at
  the rail and the starving device, and each carries a cap_cmim of 20 fF to its rail (50 fF in stage
  5, which carries 40 times the line). The top plates face the rail, because with the top plate on
  the NMOS inner nodes the ring_osc bench's operating point with its initial conditions failed at tt
  and the ring sat at its DC point. The inner capacitors slowed the fast ring, so the timing
  capacitors went from 9.4 to 7.9 fF. Capacitors alone on the old inner nodes were no cure (table
  below). We counted the steps in which an iterate left -0.5 to 3.8 V, in the range_edge bench at
  ff_hot (schematic) with the avalanche term off and a print build of the model. They fell from
  4,284 with the old ring to 119, and the steps with an iterate beyond 10 V fell from 1,470 to 16.
- **The fixed ring in the block benches.** All 14 runs ran through (schematic, tools/blocksim and
  ``signoff sim``): the seven ring_osc cases, range_edge at ff_hot, at ff_hot with 2.9 V, at ff_hot
  with wcs passives and at tt, and ring_switch at ff_hot, tt and ss_cold. The ring_switch
  row reads 0.252, 0.209 and 0.102 us at ff_hot, tt and ss_cold. The fast rate of the ring_osc bench
  is within 1 % of the old ring's at tt, ff_hot and ss_hot (2.47, 2.53 and 1.34 MHz against 2.47,
  2.52 and 1.34 MHz). The bench's third slow edge falls after the request at 640 us at every ff case
  and at ss_hot, as it did with the old ring at tt and ss_hot, so the slow rate is measured only at
  tt, ss_cold and ss_cold with bcs passives. Two figures got worse. The single-phase slow-to-fast
  switch of the ring_osc bench at ss and 70 C is 0.40 us against 0.26 us, and its operating point
  now needs source stepping there. Slow mode costs more. Over 150 to 600 us of the ring_osc deck at
  ff_hot (schematic, rerun with the VIN current written out) the fixed ring draws 68 nA against 47 nA,
  because its slow edges come more often and each dwells 15 to 22 us in the edge chain's crowbar
  against 6 to 7 us, for 9 to 11 pC an edge against 8 to 12 pC. At tt the bench gives 55.5 nA over two whole
  slow periods. The startup_path bench (schematic) ran through at tt and ff_hot, and at ff_hot its
  VIN current over 400 to 500 us is 139 nA against 56 nA with the old ring, which we take to be the
  same cost. The whole-converter benches were not rerun.

=================================  ===========================  ================================
Circuit attempt (schematic)        Change                       Result
=================================  ===========================  ================================
ring alone, ff, 70 C               none (this deck)             stop at 2.6 us
ring alone, ff, 70 C               5 fF on each old inner node  stop at 36.3 us
ring alone, ff, 70 C               10 or 20 fF on each          ring stays at its DC point
ring alone, ff, 70 C               all stages reordered         stop at 20.4 us, no full edges
ring alone, ff, 70 C               stages 1 to 4 reordered      stop at 37.4 us
ring alone, ff, 70 C               same, with 20 fF             runs 150 us
the 14 runs, first attempt         same, timing 7.9 fF          range_edge ff_hot stops, 201.6 us
the 14 runs, second attempt        also stages 5 and 6          ring_switch ff_hot stops, 151.7 us
the 14 runs, third attempt         50 fF in stage 5             all run through
ring alone, ff, 70 C and 27 C      third attempt                runs 300 us
=================================  ===========================  ================================

The first attempt's range_edge stop began in stage 5, whose switches were then still at the output
(b5 from 0.66 to -1.44 V and s2 from 0.83 to 14.3 V in one iteration). The second attempt's stop
did not recur in twelve ring_switch runs at ff with the temperature moved by up to 1 C or VIN by
10 mV, so we read it as a rare excursion that was left in stage 5. With 50 fF there, the steps out
of range in the range_edge count above fell from 285 to 119, and the steps beyond 10 V in the
ring_switch deck at ff_hot from 16 to 9.

- **The step instant moves the lowest V_OUT by a few millivolts only.** At 1 uA and tt the
  COMP2 events come about 52 us apart. tools/stepsweep reran the load step at tt and 3.3 V
  (schematic core, the run folder of the last load step of this design) with the step 8, 16 and
  24 us later, which puts it 8.6, 0.7 and 8.6 + 36 us after the last light-load event, against
  36.6 us in the bench. The lowest V_OUT after the step was 0.933 to 0.939 V and the ripple 49.0
  to 49.1 mV in all four. The sweep was not run at ss_cold and 2.9 V, where the margin to
  COMP1's 0.88 V is smallest.
- **The light window before the step held the bench's own hand-over from the ring.** The
  steady-state pass can hold only the arbiter's outputs, so the measured pass starts the
  co-simulated arbiter from its reset state, in RING mode, with the stages already at 1.0 V.
  In a short scratch deck of the light load (ff_hot, 2.9 V, clk_sel written out) clk_sel stays
  low and ring_fast high for the first 0.5 us, and the fast ring clocks the stages three times
  before the hand-over to PFM, which lifts V_OUT to 1.07 V. In the CI run of d0af3f7 (tt,
  3.3 V) the same hand-over gave four toggles and lifted V_OUT to 1.157 V, which at 1 uA took
  160 us to fall back to COMP2's threshold. That hand-over, not the light-load events, gave the
  1.053 and 1.058 V of vout_mean_high and the 1.67 toggles per event at 3.3 V (tt and ss_cold):
  every later event of those runs gave one toggle. The load-step measurement now starts its
  first light window 20 us into the run (``skip``, as in the efficiency bench), so the
  window begins at the first COMP2 event after that. Read again with the skip from the six
  waveforms of that CI run (extracted band layout), the highest window means are 1.007 to
  1.025 V, and the toggles per event 1.0 in five runs and 2.0 at ff_hot and 2.9 V (below). The
  hand-over from the ring to PFM is the start-up bench's case.
- **At ff_hot and 2.9 V every light-load event gives two toggles.** At 2.9 V a toggle lifts V_OUT
  by 24 mV, against about 54 mV at 3.3 V. COMP2 fires at 0.9896 V there (its trip sits about
  4 mV low at the input at ff and 70 C), so after one toggle it sees about 6.6 mV of overdrive at
  the input, of which the release hysteresis takes about 3 mV, and n2 slews on the small current
  difference that is left. The first hold-off ends 0.47 us after the toggle, and COMP2 is still
  high, so expired retriggers. The second toggle brings V_OUT to 1.034 V, and the window mean is
  1.011 V, so the light window is not pumped out of its limits. Scratch runs of the light load
  alone (ff_hot, 2.9 V, extracted band layout, the ring with its switches at the rails; the cell
  changes in scratch copies only):

  ==============================================  ===========================================
  boost_timer in the scratch run                  COMP2 event to release, toggles an event
  ==============================================  ===========================================
  as built (first hold-off 473 ns in its bench)   0.74 us, 2 (second toggle 0.47 us after the first)
  first hold-off lengthened to 626 ns             0.77 us, 2 (COMP2 released 0.62 us after the
                                                  toggle, a few ns too late)
  boost raised from 1 to 1.5 uA                   0.82 us, 2
  boost off                                       1.08 us, 3
  ==============================================  ===========================================

  The boost helps little because the release is limited at n2 by the pair's current
  difference, not by the tail. A first hold-off that outlasts the release at this corner
  needs about 0.8 us, and after a 1 to 100 uA step V_OUT can fall by up to 0.5 mV/ns (100 uA
  on 200 pF) while the second toggle waits for it, against 25 mV of margin to COMP1's 0.88 V in the worst load step. The
  lengthened hold-off was therefore not kept, and toggles_per_event stays listed at 2.0 for
  ff_hot at 2.9 V. The cure lies in COMP2 (a faster n2 at small overdrive, or a release that
  does not wait for the hysteresis copy), which is a change of the drawn core.
- **The ss_cold start-up stopped at 234.3 us on the channel layout, at boost_timer's NOR.** Every
  node was dumped from 232 us in a rerun of that CI deck. The last accepted point was 234.3035 us.
  The next 80 ns step used all of its Newton iterations while boost, boost_b and the NOR's inner
  node swung by up to 2.2 V, then the solution diverged (warm at 69 V, V_OUT at 7 V) and turned
  NaN, and every shorter retry started from that guess. This is the loop behind the 203 us stop:
  when the boost ends, XSO opens, the source of XPO drops and its gate charge kicks pl, the line
  that sets the ramp current. A branch gave XPO a 20 I_B line of its own (with the ramp copies
  trimmed so that the hold-offs stayed within 3 % in the boost_timer block bench) and the ss_cold
  start-up then ran through (125.9 us), but the tt start-up stopped at 75.08 us in the ring, where
  the unchanged cell runs through (107.1 us). The change was not kept. On the band layout the
  ss_cold start-up of the CI run runs through (118.7 us), so the hazard at the boost's end
  remains in the circuit without showing in the benches.
- **The ring's ff stops are a Newton overshoot at a starved inner node, not an underflow.** A
  scratch build of the kit's PSP 103 source with prints (loaded in scratch runs only) showed the
  avalanche current and its derivatives finite at every bias reached, down to a few microvolts of
  V_DS. In each traced stop one iteration first threw a stage's inner node past its rail (b2 from
  0.198 to -0.896 V in the ring alone at ff and 70 C, b4 from 0.53 to -1.98 V in ring_osc at
  ff_hot_wcs, a4 from 3.05 to 3.98 V in range_edge at ff_hot). With the switch at the stage
  output, a node that the slow input cuts off is left a few hundred millivolts from its rail
  with only a saturated starving device and about 2 fF on it. The model has no step limiting, so
  the iterates reach tens of volts, where the hv avalanche term exceeds the channel current, and
  grow to NaN within one step. With the term off the same excursions recover.
- **A ring with its switches at the rails, first tried on a branch.** Stages 1 to 5
  had their switches at the rails and the starving devices at the output, stage 6 its PMOS switch
  at VIN, and each inner node a cap_cmim to its rail (20 fF, 50 fF in stage 5), with the timing
  capacitors cut from 9.4 to 7.9 fF. Attempts, schematic: stages 1 to 4 alone stopped range_edge
  at ff_hot at 201.6 us; with stages 5 and 6 the ring_switch deck stopped at ff_hot at 151.7 us;
  with 50 fF in stage 5 all 14 block and ring_switch runs ran through. ring_switch gave 0.252,
  0.209 and 0.102 us at ff_hot, tt and ss_cold, the fast ring 2.10 to 2.74 MHz (1.34 MHz at
  ss_hot, as before). The cost: 68 nA in slow mode at ff_hot against 47 nA, 139 nA of VIN current
  in startup_path at ff_hot against 56 nA, and a switch time of 0.40 us at ss_hot against
  0.26 us.
- **The rail-switch ring merged, and the whole converter with it.** With that ring in the
  product (extracted band layout, ``signoff sim`` at one corner each) the start-up runs through
  at every corner and settles in 100.4, 107.9 and 118.5 us at ff_hot, tt and ss_cold, in 31.8,
  33.9 and 30.7 CPU minutes with 428, 459 and 407 toggles. The ff_hot start-up had stopped at
  55.2 us with the old ring. ring_switch reads 0.252, 0.209 and 0.102 us at ff_hot, tt and
  ss_cold, and the no-load input current at tt is 194.3 nA against 177.7 nA, the ring's slow mode
  costing about 17 nA more, inside the 300 nA row.

Expired latch and burst extension
---------------------------------

A boost_timer that latches expired, and that can hold the boost past its normal end within a
burst, was built on a branch and run, and it is not in the converter: the load step at ff_hot
stops in its latch, and the extension does not act in the case that it was built for (below).
boost_timer stays as it was before, with the runt of crossing_boost_burst_ss_hot and the ripple
after the heavy step at ff_hot and 3.3 V both listed in signoff/pending. Unless another run is named, every figure here comes from tools/blocksim runs of
benches/blocks/boost_timer.sp at commit a4f213c (schematic boost_timer). The figures before the
change come from the same bench at commit 0e63a7f.

Expired latch
~~~~~~~~~~~~~

- expired was a NAND of the two hold-off ramps' inverters, so a toggle that reset a ramp while
  it crossed its inverter cut expired short. At ss_hot the bench's 300 ns burst met ramp 2 at
  its threshold and expired showed a 0.44 V runt, which could also reach the arbiter when a
  COMP2 event met an expiry.
- Each ramp now sets a latch of its own (done1 and done2), which is held clear while clk is in
  the other phase. The clear dominates the set, so expired still falls within a few ns of every
  toggle, and once set it is held by the latch's feedback, so it cannot end before the next
  toggle. The NAND takes the latches' outputs.
- The risk that is left is a set and a clear within a gate delay of each other. A ramp that
  crosses its inverter just before a toggle can still leave a runt, and the arbiter's expired
  flip-flop can still meet it. The window is now the loop delay of two minimum gates instead of
  the tens of nanoseconds that a ramp spends crossing its inverter (by hand, not simulated).

The bench reads expired in each of its 15 intervals between toggles. A peak between 10 and 90 %
of V_OUT counts as a runt.

==============================  ======  =======  ======  ======  ==========  ===========  ==========
Case                            tt      ss_cold  ff_hot  ss_hot  ff_hot_low  ss_cold_bcs  ff_hot_wcs
==============================  ======  =======  ======  ======  ==========  ===========  ==========
Intervals with an expiry        12      12       10      12      10          12           8
Runts                           0       0        0       0       0           0            0
Lowest high level (V)           1.009   0.970    1.043   0.970   1.043       0.969        1.048
Shortest high time (ns)         17.2    41.9     13.5    11.9    13.5        92.2         849
First hold-off (ns)             422     406      468     431     468         356          534
Hold-off within the burst (ns)  237     222      270     242     270         189          611
==============================  ======  =======  ======  ======  ==========  ===========  ==========

The shortest high times are expiries that a bench toggle met 12 to 17 ns later (the 300 ns
bursts at tt and ss_hot, the two-toggle event at ff_hot), and each is a full-swing pulse. At
ss_hot the second hold-off of the first burst is now 289 ns, against 302 ns before.
ff_hot_low equals ff_hot, since the bench has no VIN.

Burst extension
~~~~~~~~~~~~~~~

After the 1 to 100 uA step at ff_hot and 3.3 V the loop relaxes for about 22 us. Bursts of three
or four toggles are followed by gaps of about 3 us, in which V_OUT falls from 1.045 to 0.905 V
before COMP2 fires, because the boost ends 0.9 us after the last toggle while I_ADP is still
low. The ripple there was 148.5 mV (CI run of commit 47c02c2).

- The normal boost (timed) is the NOR of the two boost ramps, as before. A latch (burst) follows
  pfm_event while timed is high and holds its value when timed ends, and the boost is
  timed OR burst. The boost therefore continues only when COMP2 still reports V_OUT low at
  timed's end.
- A third ramp (re, 24 nA into about 19 fF and its inverter's gates) starts when timed ends. It
  closes the window about 0.7 us later, 1.5 us after the toggle, and the window's end clears
  burst. COMP2's next rising edge toggles the arbiter, which restarts timed, so the extension
  ends there.
- pfm_event enters through a clocked inverter that is on only while timed is high. Its pull-up
  is a copy of the line, so COMP2's output sees two minimum gates (about 1 fF by hand, against
  its 25 fF of wire) and at most about 24 nA of crowbar current.
- The model's boost deck holds pfm_event low, so the model bench fits the normal boost. The
  model has no extension.

The model bench at tt (``signoff sim signoff/saiflux.toml model --corner tt`` at commit f70df99,
schematic blocks and extracted sense core) fits I_boost 0.858 uA, t_boost 0.800 us, hold-offs of
0.427 and 0.239 us, t_warm 0.441 us and q_boost 1.517 pC, with 32.0 nA of standing current in
the boost deck. It gives 62.24 % for the model and 59.41 % for the transistors at 10 uA and
VIN 3.0 V (+2.84 points), 47.73 % for the model at 1 uA, and a switch resistance of 950.7 Ohm.

==============================================  =========  =========  =========
Figure                                          tt         ss_cold    ff_hot
==============================================  =========  =========  =========
Boost after a lone toggle, before (us)          0.817      0.875      0.743
Boost after a lone toggle (us)                  0.823      0.889      0.749
Mean boost current (uA)                         0.86       0.97       0.71
Light-load event, boost past timed (ns)         5.0        11.6       4.6
Two-toggle event, boost past timed (ns)         5.0        11.6       4.7
Extension to COMP2's next edge (us)             0.296      0.240      0.344
Extension when COMP2 stays low (us)             0.669      0.628      0.729
Boost when COMP2 stays low, from toggle (us)    1.569      1.564      1.600
Charge of that extension from V_OUT (pC)        0.80       0.77       0.91
Charge a toggle from V_OUT, before (pC)         1.42       1.25       2.18
Charge a toggle from V_OUT (pC)                 1.55       1.33       2.47
Standing current from V_OUT, before (nA)        31.4       31.9       42.8
Standing current from V_OUT (nA)                32.0       32.0       51.5
==============================================  =========  =========  =========

The light-load events release COMP2 before timed ends, so the boost ends with timed, a few gate
delays later than before. The boost kept its level through the whole extension to COMP2's next
edge. The extension's charge is the boost current alone, and in the converter COMP2's second
stage copies the tail, so it costs more there.

The change adds 0.13, 0.08 and 0.29 pC a toggle from V_OUT (tt, ss_cold, ff_hot) and 0.6,
0.1 and 8.7 nA of standing current. The parts were not separated. At ff_hot an earlier version (commit
9f59a8e) drew about 0.5 uA from V_OUT for about 0.3 us while open fell slowly through the
inverter after it, and a long inverter there and a stronger window keeper took 0.11 pC a toggle
back (2.58 to 2.47 pC). The standing current at
ff_hot is most likely the leakage of the 35 or so new minimum devices.

- **An always-on COMP2 input stopped the load step.** The first version took pfm_event through
  an inverter with a current-limited pull-up that was always on. The load step at ff_hot and
  2.9 V (``signoff sim``, commit 3df9d4a) stopped with timestep too small at 76.8 us, where
  COMP2's output rose at about 0.3 mV/ns through 0.22 V, the input's threshold, at light load.
  A rerun with the cell's nodes written out showed nothing else moving. The input is now
  clocked by timed, so that edge is not seen while the boost is off.
- **The sampling edge stopped the load step at 3.3 V.** With the clocked input (commit 9f59a8e)
  the 3.3 V run stopped at 302.96 us, while COMP2 rose again as timed ended (302.958 and
  302.966 us in the rerun below). The same deck with the boost_timer of commit b9438b3 (window
  keeper 0.3/1 um, long window inverter) ran through to 306 us in a scratch rerun, but a slow
  COMP2 edge at the latch's closing edge can still meet it.
- **The expired latch stops the load step at 2.9 V.** The 2.9 V run of commit 9f59a8e stopped at
  335.94 us, 0.26 us into a long burst's last hold-off. A scratch rerun of that deck with the
  boost_timer of commit b9438b3 stopped earlier, at 305.67 us (trouble named at
  xdut.xdown_ring.inb). Its written nodes show ramp 2 at 0.44 V, low2 falling through 0.5 V at
  about 40 mV/ns and done2 regenerating from 0.03 to 0.33 V in the last 2.3 ns, with nothing
  else of the cell moving. Five changes were tried in scratch copies and none was kept:

  ==========================================  ==============================================
  Change to both expired latches              Result
  ==========================================  ==============================================
  slow input at the rail in the NMOS stacks   load step stopped at 304.64 us, same place
  the same and 2 fF cap_cmim on each inner    load step stopped at 320.55 us with done1
  node                                        regenerating, and the block bench's operating
                                              point failed at ss_cold (expired stuck low,
                                              49 nA standing)
  2 fF cap_cmim on done1 and done2            load step stopped at 331.62 us
  2 fF on the NMOS inner nodes only           block bench's operating point failed at
                                              ss_cold
  a keeper on the hold-off ramps              block bench only: hold-off within the burst
                                              165 ns at ss_cold_bcs, expired high for 1.7 ns
                                              at ss_hot
  ==========================================  ==============================================

  The load step at ff_hot therefore does not run through with this cell, and no load-step
  figure was taken from it.
- **The extension does not act in the case it was built for.** The scratch rerun at 3.3 V
  (above) shows the burst that ends the first relaxation cycle:

  =====================================  ==========
  Event (ff_hot, 3.3 V, scratch rerun)   Time (us)
  =====================================  ==========
  Last toggle of the burst               303.837
  COMP2 releases                         303.855
  V_OUT crosses 1.0 V                    about 304.5
  timed ends, pfm_event low              304.603
  COMP2 fires, V_OUT about 0.90 V        305.724
  =====================================  ==========

  Every rising edge of COMP2 toggles the arbiter, and every expiry while COMP2 is high
  retriggers, so COMP2 can be high at timed's end only when a new event meets it (302.958 and
  302.966 us in the same run), and that event restarts the boost anyway. The gap after a burst
  starts with COMP2 released. The cure needs a condition that holds after the burst's last
  toggle, for example the number of toggles in the burst, which must still leave the two-toggle
  light-load events at ff_hot and 2.9 V alone. It was not built.

Control margins
---------------

The start-up lock, the watchdog's idle reading and the margins of the control loop were worked on
together. What went into the converter: the guard (circuits/guard.spice), which holds every
toggle that the arbiter times while V_OUT is above about 1.028 V, and an arbiter whose stage clock
is always the toggle parity, whose watchdog counts every toggle, and which takes the guard's
``over`` as a hold (rtl/clock_arbiter.sv). What was built and not kept: a pre-charge stop taken from
in_range, a ring slowed by ``over``, and the expired latch with the burst extension (the section
above). What was not attempted: COMP2's release (toggles_per_event), a COMP2 that decides at the
monitor's largest tail, and bias lines held within a factor of 2 of their settled currents through
the start-up. Those stay in signoff/pending.

- **The start-up lock comes from the bias lines.** A scratch copy of the start-up deck at tt with
  IBIAS, pb_lv, pb_hv, in_range and ring_fast written out (ngspice on commit 0e63a7f, 130 us)
  shows COMP1's in-range edge at 73.4 us and the hand-over at 73.9 us, after which COMP2 stayed
  high until about 97 us and V_OUT peaked at 1.178 V at 95 us. IBIAS stood at 0.58 to 0.62 V
  through the hand-over against 0.478 V settled, and pb_lv's V_SG was 120 mV above its settled
  value, so every pb_lv copy ran tens of times high. The boost's local line pl followed
  (V_OUT - pl 0.53 V against 0.34 V settled), so COMP2's tail carried many times its boost. The
  pre-charge stops on a pb_hv copy, and pb_hv lags IBIAS behind its 1 pF to VIN, so the pre-charge
  runs on after the lines carry their current. pb_lv's 200 fF to V_OUT is not the main cause:
  pb_lv followed IBIAS. The start-up bench now prints ibias_over_mv and pb_lv_vsg_over_mv, the
  highest IBIAS and pb_lv V_SG after the first in-range edge against their means over the last
  40 us.
- **A pre-charge stopped by in_range ran away.** A 16 times IBIAS copy switched in by in_range,
  in place of the pb_hv copy, was tried in circuits/bias.spice and run in the startup_path block
  bench (tools/blocksim, tt). IBIAS ran away to 141 uA from VIN and in_range chattered, since
  the copy's own current moved COMP1's bias. It was reverted. This is the first attempt at the
  bias lines; none was kept.
- **The guard.** A PMOS-input comparator from V_OUT, between VREF1 and tap_a, with four and a
  half input units against three, so that it trips about 11 mV above VREF1 at the tap (V_OUT
  about 1.028 V), and a quarter unit switched in while ``over`` is high for 2.6 to 4.4 mV of
  hysteresis. Its tail (0.3/8 um PMOS, about 0.5 uA) and every other current flow only while
  ring_fast is high, and ready_b, which follows ring_fast through a slow inverter, holds the gain
  stage off for about 0.15 us after each wake, so ``over`` cannot rise as the block wakes. While
  asleep, the tail, d2 and the hysteresis node are clamped to VSS. The guard block bench
  (tools/blocksim, benches/blocks/guard.sp, schematic) gives:

  ========================================  =======  =======  =======
  Figure                                    tt       ss_cold  ff_hot
  ========================================  =======  =======  =======
  Trip, V_OUT (V)                           1.0277   1.0278   1.0277
  Hysteresis at the tap (mV)                3.28     2.57     4.40
  Decision after a 22 mV tap step (ns)      57       79       40
  Wake to a decision, tap 8 mV over (ns)    147      179      132
  Current from V_OUT while awake (nA)       547      360      791
  Highest ``over`` while waking (mV)        0.008    0.011    0.010
  VREF1 kick at wake, 1 MOhm and 2 pF (mV)  1.64     1.63     1.59
  ========================================  =======  =======  =======

  ring_fast is high through RING and, in PFM, while COMP2 reports V_OUT low, so at light load the
  guard draws its current for about a microsecond an event. The clamps raised the VREF1 kick from
  1.1 to 1.6 mV, since the tail now starts each wake from VSS.
- **The arbiter.** ``over`` is a fifth input. A COMP2 edge, an expiry and a ring edge toggle only
  while ``over`` is low. The stage clock is the parity of the four toggle bits from the first
  falling ring edge after reset and through every mode change, so the guard can hold the ring's
  edges in RING too. The watchdog counts a ring cycle as active if a COMP2 or expired toggle
  happened in it: each toggle sets its own flag apart from a copy taken at every rising ring
  edge, and the copy that changed is read a ring cycle later. The logic bench adds cases with COMP2
  events at 1, 1.5, 2, 2.37 and 3 times the ring's rate at eight phases each, 30 ring cycles a
  phase, and a case that moves ``over`` through both mode changes at 16 phases (Logic, below).
  The arbiter block bench (tools/blocksim at tt, ss_cold and ff_hot) gives no stage edge in the
  2.5 us that ``over`` is high and 8 edges in the 2 us before and after it.
- **The guard in the converter.** ``signoff sim signoff/saiflux.toml startup`` at commit eb468c9
  (schematic blocks, extracted sense core), against the CI run of commit 47c02c2 before the guard:

  ==================================  ============  ============  ============
  Figure                              tt            ss_cold       ff_hot
  ==================================  ============  ============  ============
  Stage toggles in the run            68            78            48
  CPU minutes                         13.3 (30.1)   12.7 (25.6)   10.6 (27.1)
  Settling (us)                       94.1          98.7          87.4
  Highest V_OUT (V)                   1.094         1.081         1.152
  at (us)                             73.7          89.2          57.5
  IBIAS over its settled value (mV)   140           123           170
  pb_lv V_SG over settled (mV)        134           99            165
  ==================================  ============  ============  ============

  Figures in brackets are from the CI run of commit 47c02c2, whose start-ups ran 407 to 459
  toggles. The start-ups no longer pump V_OUT
  towards 0.4 VIN after the hand-over. At ff_hot and 3.3 V the peak comes before COMP1 reports
  V_OUT in range. A copy of that deck with the arbiter's nodes written out (commit 9fabbe6) shows
  ``over`` rising at 56.83 us with V_OUT at 1.067 V, while three more ring edges (56.94, 57.13 and
  57.35 us) reached the stages, because clock_select passes the ring straight to the stages
  while in_range is low, and COMP1's in-range edge came at 57.2 us, about 1.3 us after V_OUT
  crossed its 0.905 V threshold. In the same copy the first PFM event after the hand-over
  (72.9 us) was followed by retriggers 130 and 80 ns apart, since with IBIAS 170 mV high the
  hold-off ramps run several times fast, and the guard held the fourth toggle, at 1.076 V.
  startup_peak therefore stays in signoff/pending at ff_hot. The bias lines are its cause after
  COMP1's edge, and the ring's path around the arbiter before it.
- **What the guard costs.** Asleep it draws leakage only: the no-load input current at tt reads
  187.7 nA (noload, ``signoff sim`` at commit eb468c9) against 190.3 nA in the CI run of commit
  47c02c2, which had neither the guard nor the monitor's new loads. Awake it draws 360 to 790 nA
  from V_OUT, for about a microsecond an event at light load and much of the time at 100 uA. At tt
  and 3.0 V the efficiency reads 59.94 % at 10 uA and 64.87 % at 100 uA (efficiency, same commit)
  against 59.6 and 65.1 % before, so the 65 % stretch row at 100 uA is missed by 0.13 points. The
  model bench's fast-ring standing current now holds the guard's, and the model reads 47.34 % at
  1 uA (47.3 % before). The two changes were not run apart.
- **The loops after the change.** With the guard and the arbiter (``signoff sim`` at commit
  eb468c9, extracted core) every load-step run ran through, with window means of 0.994 to
  1.025 V, lowest V_OUT after the step 0.893 to 0.914 V and ripple at 100 uA of 36.8 to 53.5 mV
  except 149.6 mV at ff_hot and 3.3 V. The monitor (lcm, commit e369bae, the 5 MHz runs at tt and
  ff_hot as copies of the signoff decks after signoff's 30-minute time-out with other benches
  sharing the cores) gives I_ADP errors of -0.52 to +3.03 % over every rate and corner, overshoot up
  to 15.6 % (ss_cold, 100 kHz) and ripple up to 13.9 % (ff_hot, 10 kHz).
- **The first guard stopped the start-up at ss_cold.** Without the sleep clamps the start-up at
  ss_cold stopped with timestep too small at 211.48 us, in quiet PFM with the guard asleep and
  its tail (0.65 V), hysteresis node and o2s drifting on leakage. A rerun with ngspice's debug
  messages reports a NaN at vref1, the first node of the deck's order that the NaN reaches, so
  the node where it starts is not named. With the clamps all three start-ups ran through.
- **A ring slowed by over stopped the start-up at tt.** ring_go, ring_fast with ``over`` taken
  out, was tried as the ring's fast-mode input, so that the ring would slow while ``over`` is high
  before COMP1's edge too. At ff_hot it removed one ring edge (peak 1.128 V at 57.3 us, commit
  0b7aa2f), since the ring's edge under way finishes and the level shifter adds its delay, and at
  tt the start-up stopped at 79.65 us while ``over`` was high and the gain stage's output fell
  slowly towards its inverter's threshold, again with a NaN first reported at vref1. It was
  reverted.

Corners and crossings
---------------------

Every block bench in benches/blocks was run with tools/blocksim at tt, ss_cold and ff_hot and at
the four crossings (ss at 70 C, ff at 70 C and 2.9 V, and ss and ff with their passives at the
opposite extreme), outside CI, first on the design before the rail-switch ring and then again,
all 91 runs, after it was merged (schematic blocks; the last block change). In the second pass
every run completed, with no ngspice stop. The figures below are from the second pass where a
block changed or a run had stopped before; the others did not move:

- **power_path.** 29.2 pC a toggle at ss_cold with bcs passives against 33.3 pC ideal, 72.4 pC at
  ff_hot with wcs. Efficiency of the path 67.1 to 73.0 %, dead time 9.8 to 17.5 ns, gate charge
  0.48 to 0.61 pC.
- **divider.** Ratios 0.4000 and 0.4444 at every case, 33 to 70 nA (70 nA at ff_hot, over the
  60 nA of the plan, which set it at tt).
- **level_shift.** Rise and fall of 0.56 to 6.5 ns. At ff_hot the level-down rise delay reads
  -0.6 ns, because its input and output thresholds differ; it is not a failure.
- **arbiter.** The same sequence at every case (14 ring edges, hand-over after 2, one edge for a
  single event, six retriggers, watchdog and re-entry).
- **boost_timer.** Boost 0.75 to 1.08 uA for 0.72 to 0.92 us, first hold-off 361 to 539 ns, 0.57 to
  0.86 pC of tail charge, 29 to 43 nA standing. At ss_hot the burst hold-off reads 0.66 ns, against
  199 to 621 ns elsewhere. A rerun with the ramps written out shows why. The bench drives the
  burst edges 300 ns apart, and at ss and 70 C the second hold-off of the burst (from the
  second edge) lasts 302 ns, because the burst detector's warm line crosses its inverter only
  about 0.4 us after the first edge and adds its current for the last part of that ramp only.
  The third edge therefore arrives as ramp 2 crosses its inverter, and expired shows a runt of
  about 0.44 V that the measurement reads as the hold-off. The hold-off that follows, with warm
  high throughout, is about 250 ns. In the converter a hold-off is normally ended by its own
  expiry, but a COMP2 event that coincides with an expiry gives the same runt at the arbiter's
  expired input. The case stays listed. A larger burst copy (XPX 1.8 um) ends the second
  hold-off in 272 ns at ss and 70 C and passes there, and a rerun of all seven cases showed
  the race move to ff at 70 C instead (ramp 2 within a few millivolts of its threshold at
  the edge, no runt). It was not kept, because it also shortens the hold-off within a burst
  to 168 ns at ss_cold with bcs passives, near COMP2's boosted release of 131 to 150 ns. The
  expired latch that removes the runt at all seven cases stopped the load step (Expired latch
  and burst extension, above).
- **range_edge.** COMP1 trips at 0.876 to 0.883 V going out and 0.905 to 0.907 V coming back, in
  0.57 to 0.78 us and 0.81 to 1.07 us, at all seven cases. With the old ring ff_hot and ff_hot at
  2.9 V stopped (node ibias), and ff_hot with wcs passives stopped after the out-of-range edge.
  At the drop-out IBIAS rises 45 to 96 mV and pb_hv steps 12 to 38 mV. The VIN current in range,
  averaged from 100 to 119 us of the bench, is 52 to 100 nA, and 413 nA at ff with wcs passives,
  where the ring's second slow edge (first 2.9 us after the return, period 113 us) and its 9 to
  11 pC of crowbar charge fall inside that 19 us window.
- **ring_osc.** With the ring's switches at the rails the bench runs through at all seven cases:
  fast 2.10 to 2.74 MHz and 1.34 MHz at ss and 70 C, the slow-to-fast switch 0.02 to 0.40 us
  (0.40 us at ss and 70 C) and slow mode 26 to 69 nA. ss at 70 C stays under the 1.5 MHz that
  the plan asks of the fast ring at ss_cold, and is listed as a crossing miss. The bench's third
  slow edge falls after its request at every ff case and at ss and 70 C, so its slow rate is
  read only at tt, ss_cold and ss_cold with bcs passives (5.0 to 7.8 kHz). With the old ring,
  ff_hot with wcs passives stopped (node ibias).
- **startup_path.** COMP1's thresholds 0.926 V up and 0.858 to 0.865 V down, in_range rising at
  148 us of that bench at every case, bias lines within their settling band at 179 to 233 us (pb_lv)
  and 239 to 295 us (pb_hv), 53 to 139 nA from VIN (139 nA at ff_hot and at ff with wcs
  passives, where the rail-switch ring's slow mode costs most).
- **comp2_delay and comp2_hysteresis** (schematic COMP2). The benches' tail sources stand in
  for I_ADP (20 nA and 1 uA) on top of COMP2's own floor of about 55 nA, so the tails are about
  75 nA and 1.06 uA. Delay 0.50 to 0.61 us and 107 to 140 ns, release 0.59 to 0.70 us and 131 to 150 ns, hysteresis 2.6 to 4.4 mV.
- **lcm_slew** (schematic monitor). 40 us after a 33 kHz to 2.8 MHz clock step I_ADP holds 1.25 to
  1.52 uA, 66 to 70 % of its value 400 us later, at the three corners and the four crossings.
  That later value lies 1 to 11 % under f C_L V_REF2 (11 % at ss and 70 C).

COMP2 noise estimate
--------------------

COMP2's input-referred noise is estimated from .noise at a static bias. ngspice has no periodic
noise analysis and its devices make no noise in transient, so these figures are estimates for
the datasheet, and no row gates them. They come from the schematic COMP2 and the schematic
divider (no extraction), in the runs of ``make noise`` at commit 7b1c2e7 (tools/blocksim with
benches/blocks/rhigh_noise.sp and benches/blocks/comp2_noise.sp at tt, ss_cold and ff_hot).

- **The kit's rhigh makes thermal noise.** One divider unit (rhigh 0.5 by 150 um) with no
  current gives 89.76 nV/rtHz at 10 kHz and tt, and 4kTR with the unit's 486.0 kOhm gives the
  same. The two agree within 0.1 % at ss_cold (646.1 kOhm) and ff_hot (330.0 kOhm) too, from
  100 Hz to 1 MHz. With 50 nA through the unit its flicker noise shows below 100 Hz (98.0 against
  89.8 nV/rtHz at 10 Hz and tt). Note that the model's unit is 486 kOhm at tt, above the
  408 kOhm of 300 drawn squares, because its effective width is 0.04 um less and its heads add
  resistance.
- **Bias.** The output is held at half V_OUT by a source, which opens the hysteresis loop with
  XM14 partly on, and the current into that source is the signal. A bisection on VREF1 brings
  that current within 1 % of half the tail, where the output inverter is balanced. The floor
  tail is XM0 alone (55.4, 54.8 and 55.5 nA at tt, ss_cold and ff_hot), and the 1 uA case adds
  an ideal source. The balance lies 1.05, -0.04 and 2.75 mV above tap_a on the floor and 0.42,
  -0.87 and 1.56 mV at 1 uA. VREF1 and the tail source are noiseless, so the reference's noise
  and I_ADP's noise are left out.
- **Band.** The integrated figure runs from 10 Hz to 1 MHz, which ends near 1/(2 t_d) of the
  floor's 0.5 us decision. The 1 uA tail decides in about 0.13 us, so it also gets a band to
  4 MHz. Above its band the floor's gain falls and the referred density climbs steeply.

The densities are input-referred, in nV/rtHz:

=========  ========  ========  ========  ========  ========  ========
Frequency  Floor tt  ss_cold   ff_hot    1 uA tt   ss_cold   ff_hot
=========  ========  ========  ========  ========  ========  ========
10 Hz      5371      5137      5741      3311      3196      3566
100 Hz     1750      1680      1866      1086      1058      1157
1 kHz      679       647       726       421       406       438
10 kHz     381       358       424       145       138       161
100 kHz    339       317       382       79.5      72.6      91.1
1 MHz      413       380       486       70.9      64.6      81.4
=========  ========  ========  ========  ========  ========  ========

==================================  ========  ========  ========
Input-referred rms (uV)             tt        ss_cold   ff_hot
==================================  ========  ========  ========
Floor tail, 10 Hz to 1 MHz          411       382       473
1 uA tail, 10 Hz to 1 MHz           80.9      74.7      91.5
1 uA tail, 10 Hz to 4 MHz           163       147       191
Divider alone at tap_a, to 1 MHz    20.0      18.3      22.5
==================================  ========  ========  ========

On the floor the white level of about 340 nV/rtHz comes from the input pair and its loads in
weak inversion at about 27 nA a side, and it falls as the square root of the tail (4.3 times
lower at 1 uA). Below a few kilohertz the pair's flicker noise and the divider's thermal noise
(its 5.25 MOhm source resistance, filtered by the 10 pF of speed-up capacitors) take over. The
divider alone adds only its kT/C of about 20 uV. Referred to V_OUT through the 2/5 tap, the
floor's 0.38 to 0.47 mV rms is 0.95 to 1.18 mV rms, under the 2.6 to 4.4 mV of hysteresis
(comp2_hysteresis bench) and under the 2.27 mV offset sigma of the extracted core.

Planted faults
--------------

Each fault is a patch in tests/faults that the faults check applies to a copy of the project.

- **layout_quad_gate** (sense core configuration) draws the d1 half in the upper row of COMP2's
  cross-quad with VREF1 on its gate. LVS of the drawn sense core refuses it, with 23 lv PMOS in
  the layout against 22 and an extra gate on VREF1 (``signoff run signoff/sense_core.toml`` at
  commit bf23205, which also passed the clean cell).
- **ring_fast_width** (converter configuration) draws the ring's fast line reference XPF at
  0.6 um, the width of the switches beside it, instead of 2 um. The ring_switch row then reads
  0.430, 0.545 and 0.460 us at tt, ss_cold and ff_hot against its 0.3 us limit, where the clean
  ring reads 0.209, 0.102 and 0.252 us (schematic, the ring_switch row alone through
  ``signoff run signoff/saiflux.toml --only spec``, which the faults check runs with that row
  named, on this tree and on a patched copy at commit 399689c).

- **stage_switch_width** (converter configuration) writes S2 of each power stage as w=6u ng=4, as
  if w were one finger's width, which leaves a quarter of its 24 um. It is caught by the
  stage_switch_resistance row on the fitted switch resistance, which read 1,053 Ohm at tt
  against 950.7 Ohm clean and the plan's 1 kOhm (``signoff sim`` of the model bench on a patched
  copy of commit 0247688, and of the stage_switch bench, the model bench's power deck alone, on a
  patched copy of commit 2661962 with that bench added). One quartered switch in one of the five strings
  of each edge moves the fitted figure by only 11 %, because the fit takes the settling of all
  of them, so the row stands close to its figure (signoff/pending, findings).

The arbiter has a patch ready as well (logic_retrigger_no_timer), which drops expired from the
ring-edge toggles, so a ring edge during a COMP2 event toggles the stages before the hold-off
ends. In the arbiter block bench at tt (tools/blocksim, commit 399689c) it gives 6 edges in the
16 to 17.45 us hold-off window against 1, with the first retrigger at 16.36 us instead of
17.46 us. The logic bench's edge check first took any ring edge as a retrigger's cause, so it
would have passed such edges. It now counts a ring edge only while expired is high, as the
arbiter's own terms do, and the heavy-step cases have a row of their own (logic_retrigger),
because the bench's watchdog cases stand pending. With the patch applied to a copy, 37 and 38
checks of the two heavy-step cases failed, and every other case failed too (benches/logic.py
on a patched copy, outside signoff).

Logic
-----

The clock arbiter (rtl/clock_arbiter.sv) is checked by two Icarus Verilog benches, both run by
benches/logic.py (``make logic`` and the ``logic`` bench of signoff/saiflux.toml), and goes
through the stock OpenROAD flow by flow/run (``make flow`` and the ``logic_flow`` bench). Every
figure below is from the RTL or the real-number model, none from transistors.

**Reset test.** benches/logic/reset_test.sv holds in_range low with all three clocks running
(clk_ring at 400 ns, expired at 274 ns, pfm_event at 484 ns, so their edges meet in every order)
and releases it on a ring edge. COMP2 then stops for 15 us, so the watchdog returns to RING, and
starts again, and in_range falls and rises once more in PFM. Every output bit is sampled 1 ns
after each clock edge while in_range is high. Note that ``$isunknown`` returned true for known
values when passed to the checking task in Icarus 13, so both benches test X and Z with a
reduction XOR instead.

**Logic bench.** benches/logic/logic_bench.sv drives vin and iload of saiflux_model and forces its
internal signals. Each case runs in its own simulation. These monitors run in every case:

- The arbiter's outputs are never X or Z after the model's first reset.
- clk_sel rises only while the ring clock is low, with in_range high, and after COMP2 has
  reported V_OUT high at a rising ring edge.
- clk_sel falls with in_range high (a fall-back) only while the ring clock is low.
- Every clk_arb edge in PFM has a cause at the same instant, which is a rising COMP2 edge, a
  rising expired with COMP2 high, or a ring edge with both high.

=======================  ==================================================  =====================================
Case                     Stimulus                                            Checks of its own
=======================  ==================================================  =====================================
startup                  V_OUT from 0 V, VIN ramp to 3.0 V over 50 us,       hand-over within 150 us, mean V_OUT
                         100 kOhm load                                       0.96 to 1.04 V over the next 50 us
handover                 COMP2 forced high for 20 us after reset, released   no hand-over while forced, ring
                                                                             clocks the stages, hand-over after
steady                   800 us each at 1, 10 and 100 uA                     no fall-back, mean 0.96 to 1.04 V
heavy_step               1 to 100 uA in 100 ns at VIN 2.9 and 3.3 V          a retrigger at 2.9 V, no fall-back
                                                                             or COMP1 reset, mean after 40 us
watchdog                 COMP2 forced low after an event, 10 kOhm load       fall-back after 24 or 25 rising ring
                         to 1.0 V holds V_OUT above COMP1's threshold        edges and at least 2.4 ms, ring_fast
                                                                             high, return to PFM
watchdog_paired_edges    two 100 ns COMP2 events 20 and 40 us after every    no fall-back in 5 ms
                         rising ring edge, same load
comp2_stuck_low          COMP2 forced low at 10 uA for 300 us                stage toggles in each 50 us of the
                                                                             last 200 us, four COMP1 resets or
                                                                             more, V_OUT 0.86 to 1.10 V
comp2_stuck_high         COMP2 forced high at 10 uA and VIN 3.3 V for        toggles in every 50 us, means 0.96
                         200 us                                              to 1.10 V, V_OUT under 1.10 V (the
                                                                             guard), no COMP1 reset
comp1_dropout            in_range forced low 5 ns after a toggle at          clk_sel low 1 ns later, clk_arb
                         100 uA, for 2 us                                    follows the ring, hand-over and mean
                                                                             0.96 to 1.04 V after
watchdog_ratio           100 ns COMP2 events at 1, 1.5, 2, 2.37 and 3        no fall-back, no COMP1 reset
                         times a 24 us ring period, 30 ring cycles at each
                         of eight phases, 10 kOhm load
over_mode_changes        over held high through a COMP2 event until the      a fall-back with every toggle held,
                         watchdog fires, then toggled every 61 ns through    a hand-over after COMP2 is forced
                         both mode changes, at 16 phases of the ring         low, 16 of each
=======================  ==================================================  =====================================

Results of ``python3 benches/logic.py`` on the arbiter of commit 42cb59f (rtl/saiflux_model.sv at
its default parameters, guard trip 1.03 V and 0.1 us of delay), outside signoff. The model's guard
reads low while ring_fast is low, as the circuit's does:

=======================  ==========  ==============================================================
Case                     Result      Figures
=======================  ==========  ==============================================================
reset test               0 unknown   924 samples of three bits, 898 of them in PFM, 4 mode changes
startup                  pass        mean V_OUT 1.014 V from 150 to 200 us
handover                 pass        hand-over 0.51 us after COMP2's release
steady                   pass        mean V_OUT 1.015, 1.013 and 1.004 V at 1, 10 and 100 uA
heavy_step, 2.9 V        pass        63 retriggers of 124 toggles, lowest V_OUT 0.966 V, 1.003 V mean
heavy_step, 3.3 V        pass        no retrigger in 61 toggles, lowest V_OUT 0.972 V, 1.014 V mean
watchdog                 pass        fall-back 3,185 us and 25 rising ring edges after the last edge
watchdog_paired_edges    pass        no fall-back in 130 COMP2 events over 65 rising ring edges
comp2_stuck_low          pass        V_OUT 0.878 to 1.041 V, means of 0.952 to 0.968 V, 10 resets
comp2_stuck_high         pass        means 1.051 to 1.052 V, V_OUT 0.997 to 1.076 V, 35 retriggers
comp1_dropout            pass        mean V_OUT 1.004 V after recovery
watchdog_ratio           pass        no fall-back at any ratio or phase (30 to 90 events a phase)
over_mode_changes        pass        16 hand-overs and 16 fall-backs, V_OUT 1.011 to 1.190 V
=======================  ==========  ==============================================================

Earlier cuts of the model gave a second watchdog failure (a fall-back after 23 rising ring
edges), because their steady PFM left the parity count at 2 when COMP2 stopped. The handover case
first failed on the merged model, since a forced pfm_event kept its forced value after the release
until COMP2's next edge. pfm_event is now a net driven from COMP2's delayed output, so a release
hands it back at once. A dead start computes the monitor's starting source current as 0/0, so the
startup case starts the source at 0 nA (``+lcm_start_na=0``).

- **The watchdog took an even number of toggles for none.** Its activity test was the parity of
  the PFM clock against its value at the last rising ring edge, so a ring cycle that held two
  toggles counted as idle. In the watchdog case the count already stood at 2 when COMP2 stopped,
  and in 2 ms of steady PFM at each of 1, 3, 10 and 30 uA it reached 8 to 11 (a probe of
  idle_cycles outside the bench, model of commit 7d048a4). With two COMP2 events in every slow
  ring cycle the arbiter fell back to RING, which the plan (Saiflux architecture, Control) allows
  only after 24 cycles without a PFM edge; with the plan's 67 pC a COMP2 event at 3.3 V and the
  slow ring's 5.0 to 7.8 kHz (ring_osc block bench), two events a slow cycle come at 0.67 to
  1.05 uA, inside the load range. The watchdog now reads a flag that each toggle sets (Control
  margins, above), and watchdog_paired_edges and the five watchdog_ratio cases pass.
- **COMP2 stuck low holds V_OUT between COMP1's trip and about 1.04 V.** COMP1 resets the arbiter
  at 0.88 V, and once COMP1 reports in range the arbiter clocks the stages with the fast ring until
  it hands over, which COMP2 (reporting V_OUT high) allows at the next ring cycle. Those two or
  three toggles lift V_OUT by about 40 mV each in the model, so the mean is near 0.96 V rather than
  0.9 V.
- **A retrigger is required at 2.9 V only.** At 3.3 V the first toggles after the step lift V_OUT
  above 1.0 V within the hold-off in the model of commit fce7042, so no retrigger comes, and a
  retrigger there would test the model's COMP2 rather than the arbiter. The model falls to 0.969
  and 0.976 V after the step where the transistor load step falls to 0.905 to 0.928 V. Every
  retrigger that comes is still checked for its cause.

Flow
~~~~

flow/run runs the stock flow of $FLOW_HOME (platform ihp-sg13g2, Yosys with read_slang,
NUM_CORES=2) in build/flow, or in the bench's own folder under signoff, with flow/config.mk and
flow/constraint.sdc. It then times the routed block one library corner at a time on its own
extraction and writes the power report, and measure/flow.py reads the figures from those reports
and from the flow's route and final metrics.

The SDC has three clocks, which the arbiter's crossings are built to take in any phase, so they
are declared asynchronous:

=========  ======  ==========  ===========================================================
Clock      Port    Period      Basis
=========  ======  ==========  ===========================================================
clk_ring   in[2]   250 ns      fast ring at most 2.74 MHz over the block-bench cases
pfm_event  in[3]   250 ns      COMP2's delay and release at a 1 uA tail, 238 ns at least
expired    in[1]   100 ns      half the shortest hold-off of boost_timer
=========  ======  ==========  ===========================================================

The guard's ``over`` (in[0]) only enables toggles, and a change that meets an edge is taken at that
edge or the next, so it is not timed either. in_range (in[4]) is the asynchronous reset and is not timed. At its release every register's next
state equals its reset state (pfm_mode waits for released, and pfm_mode holds the others), so a
recovery miss cannot change the state. The paths from the clocks to the outputs get a 5 ns
maximum, inside the loop's 30 ns from COMP2 to a switch edge. Every delay is derated by 5 %
(0.95 early, 1.05 late). The flow has CORNERS = slow fast with the library's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) files, HOLD_SLACK_MARGIN of 0.1 ns, CTS_CLUSTER_SIZE of 8 and
CTS_BUF_DISTANCE of 100 um, tracks of 0.48 by 0.42 um on Metal1 to Metal5 and a layer adjustment
of 0.3.

- **The flow's own final timing lost the clock nets' parasitics.** The tree builder names its
  buffers and nets after the clock ports (clkbuf_0_in[1]), the database keeps the brackets
  escaped, and OpenSTA found the names of 133 SPEF lines nowhere in the first run (STA-1648 and
  STA-1650 in 6_report.log). flow/corner.tcl renames every bracketed instance and non-port net before its own
  extraction, and measure/flow.py refuses a corner log that holds an STA warning.
- **Clock buffers.** The builder put buf_4 and buf_8 in a two-level tree on every clock net,
  down to nets of one to six sinks. With CTS_BUF_LIST limited to buf_1 and buf_2 the estimated
  supply current fell from 6,189 to 5,214 nA and the slacks moved by under 0.1 ns.

Results of flow/run on the arbiter of commit 42cb59f (routed block, the flow script's own
extraction), in 104 s of wall time and 91 s of CPU. The block before the guard's input and the
watchdog's flags (commit 22cdc84) is in brackets.

====================================  ==============
Figure                                Value
====================================  ==============
Setup slack, slow corner              4.282 ns (4.319)
Hold slack, slow corner               0.359 ns (0.383)
Setup slack, fast corner              4.699 ns (4.718)
Hold slack, fast corner               0.150 ns (0.160)
Detailed-route violations             0
Cells (no fill)                       162 (118)
Registers                             22 (14)
Clock buffers                         57 (40 and 7 inverters)
Cell area                             2,315 um2 (1,637)
Core and die                          90 by 90 um, 130 by 130 um
Supply current at 1.0 V               7,546 nA (5,214)
Flow run time (make, 2 cores)         104 s wall, 91 s CPU
====================================  ==============

The setup figures are set by the 5 ns output maximum. For commit 22cdc84 that was clk_ring to
clk_arb at the slow corner and pfm_event to ring_fast at the fast one, and the register paths had
99 ns or more; the paths of commit 42cb59f were not read one by one. The flow's own final report,
with both corners in one session and part of the clock nets' parasitics missing, gives 4.318 ns of
setup and 0.146 ns of hold slack for commit 42cb59f.
The supply current comes from the typical library (1.2 V, 25 C) with clk_ring at its fast tt rate
of 2.47 MHz throughout, pfm_event and expired at 2.3 MHz (one COMP2 event and one expiry a toggle
at 100 uA and VIN 3.0 V) and in_range and over static, and OpenSTA's own propagation of activity inside.
Dynamic current is scaled to 1.0 V in proportion to the supply and leakage is taken at 1.2 V. About
half was the clock tree and 40 % the registers at commit 22cdc84. At 100 uA the 7,546 nA is about
7.5 % of the load, which no
transistor run contains. At the typical library it falls roughly in proportion to the toggle rate
at lighter loads. The cells' leakage at fast and hot corners, which does not fall with load, is
not in this estimate.
The ring is in fact fast in PFM only while COMP2 reports V_OUT low, so the figure is high.

Real-number model
-----------------

rtl/saiflux_model.sv models the converter in real numbers around rtl/clock_arbiter.sv, which it
instantiates unchanged, so every toggle, retrigger and fall-back is the product's logic. It runs
in Icarus Verilog (``iverilog -g2012``) with a fixed step (5 ns while the strings settle, 20 ns
otherwise, cut short to land on every timer and stage edge). A 10 ms run at 10 uA takes about
9 s of CPU. benches/model/run.sv drives it from a schedule of VIN and load and writes a wave
table in the columns of the transistor benches, so measure/pfm.py takes its efficiency exactly
as it takes the transistors' (V_OUT times the load current over VIN times the input current,
over whole PFM periods between COMP2 events).

Equations
~~~~~~~~~

Every parameter below is a plusarg. The defaults are round figures near the plan's, for runs with
no fit such as the logic bench.

- **Stages.** Each stage is one unit voltage v, since its six units swing together. In phase 1
  two strings of three units and three switches join VIN and V_OUT, and v settles towards
  (VIN - V_OUT)/3. In phase 2 three strings of two units and two switches join V_OUT and VSS,
  and v settles towards V_OUT/2. Both settle with R_sw C_fly, and each step uses the exact
  exponential. Phase 1 delivers 2 C_fly dv to V_OUT and draws the same from VIN, and phase 2
  delivers 3 C_fly dv. A settled toggle of both stages therefore moves
  (25/6) C_fly (0.4 VIN - V_OUT), and a phase shorter than R_sw C_fly moves less, which gives
  the slow- and fast-switching limits of the output resistance.
- **Charge a toggle.** Each stage edge draws (C_gate + C_bottom) VIN from VIN, the gate side
  (level shift, clock select, nonoverlap and drivers) and the bottom plates with everything else
  that the stages take beyond 2/5 of their output.
- **Output.** C_out dV_OUT/dt = i_stages - I_L - I_Q,OUT - k_ADP I_ADP - q_boost / t_boost, the
  last term only while the boost runs. VIN carries I_Q,IN, and I_ring,fast while the ring runs fast.
- **Clock path.** The stage clock follows clk_arb (or clk_ring while COMP1 reports out of range)
  after t_shift, and the switches follow it after t_drive.
- **COMP2.** The decision integrates dt / t_d until it reaches 1, with
  t_d = t_0 + (q_a + q_b / V_od) / I_tail, V_od = V_REF1 - 0.4 V_OUT - V_off (the trip's offset) and
  I_tail = I_floor + I_ADP + I_boost. The release has the same form with its own constants and
  V_od = 0.4 V_OUT - V_REF1 - V_hys.
  COMP2's output stage is current-limited, so the arbiter's bridge sees each edge
  t_b + q_e / I_tail after the output crosses V_OUT/2, with constants for rise and fall.
- **Monitor.** The source I_src charges X on C_S (50 pF). Each g1 shares X with the empty C_L
  (2.5 pF), and the integrator then scales I_src by 1 + (V_REF2 - X) / (V_REF2 N_int), with
  N_int the measured lag less C_S/C_L cycles. While X is more than 65 mV low the slew path sets
  I_src to C_L V_REF2 at the present rate. I_ADP = g I_src + I_ADP,floor.
- **boost_timer.** Every clk_arb edge starts a boost of I_boost for t_boost and drops expired
  for t_hold,first, or t_hold,burst when the previous boost has run longer than t_warm.
- **COMP1 and ring.** in_range rises above 0.90 V and falls below 0.88 V. The ring runs at
  f_fast while COMP1 reports out of range or ring_fast is high, and at f_slow otherwise. Every
  slow edge draws q_slow from VIN, mostly the crowbar current of the slow stages.

A bench that forces ``pfm_event`` or ``in_range`` overrides the model's own assignment, so a
stuck COMP2 or COMP1 acts on the arbiter, the ring and the clock select as in the circuit.

Fitting
~~~~~~~

The ``model`` bench (benches/model.py) runs these decks of benches/model at the corner through
signoff's header and netlist, with VIN at 3.0 V and V_OUT at 1.0 V, and fits with
measure/model.py. Every deck is a transient.

=============  ====================================  =================================================
Deck           Blocks                                Parameters
=============  ====================================  =================================================
power          level_up, clock_select, nonoverlap,   C_fly from the settled charge a toggle into a held
               four gate drivers, both stages        V_OUT, R_sw = tau / C_fly with tau from the 10 to
                                                     63 % points of the charge after each edge,
                                                     C_bottom and C_gate from the stage and gate-side
                                                     VIN charge, t_shift and t_drive. C_out from the
                                                     decap and one 200 pF unit on a slow triangle
comp2          three extracted sense cores           t_0, q_a, q_b and I_floor by least squares over
                                                     tails of 0, 0.15 and 1 uA and overdrives of 5, 10
                                                     and 30 mV, the release law over 6, 12 and 30 mV,
                                                     the bridge edges from the output's crossings of
                                                     V_OUT/2 and the bridge's thresholds
boost          boost_timer                           I_boost, t_boost, both hold-offs, t_warm and
                                                     q_boost from two lone toggles and a burst
monitor        extracted sense core at 100 kHz and   g and I_ADP,floor from the I_ADP at which each run
               1 MHz, 100 cycles each, started 25 %  is heading (I_ADP V_REF2 / X at the end of g1),
               high                                  N_lcm from the decay towards it, k_ADP from the
                                                     V_OUT current at both rates
quiescent      the whole converter with the          I_Q,IN and I_Q,OUT with V_OUT held at 1.01 V and
               arbiter's outputs held                the clock still, then I_ring,fast and f_fast with
                                                     ring_fast raised
ring           bias, ring_osc and level_down with    f_slow from the slow edges, q_slow from the ring
               ring_fast low, 640 us                 supply's charge above its current between edges
=============  ====================================  =================================================

The monitor's source in the quiescent deck is held at the efficiency bench's starting value
(0.9 % of 10 uA), and k_ADP times that current is taken out of I_Q,OUT. The model's monitor
starts from the same value as the transistors'. COMP1's thresholds are not fitted, and do not
move the efficiency at 1 or 10 uA. The quiescent run lasts 20 us, less than a slow ring period,
so the slow edges' charge comes from the ring deck.

The bench then runs the model at 10 and 1 uA and VIN 3.0 V, and the transistor efficiency
bench (benches/whole.py with benches/efficiency.sp) at 10 uA and VIN 3.0 V in the background.
It prints every fitted parameter, the delays it fitted from, both efficiencies, their
difference and the input current of each split into a standing part (from the stretches 1 us
or more after a toggle) and a charge a toggle. In the runs below the block decks took 2.0 CPU
minutes, the two model runs 1.1 to 1.2 CPU seconds together and the transistor run 3.8 to
3.9 CPU minutes, and the bench's wall time was 3.9 to 4.0 minutes (up to 5.5 minutes at
ff_hot). With the ring deck (about 1 CPU minute) its ``minutes`` key is 20.

Agreement
~~~~~~~~~

Efficiency at 10 uA and VIN 3.0 V, model against transistors (schematic blocks, extracted
sense core), each from one ``signoff sim signoff/saiflux.toml model --corner X`` run. The input
current is split into its standing part and its charge a toggle as described above.

=======  ==========  =======  ===========  ==========  ===========  ==========  ==========
Corner   Commit      Model    Transistors  Difference  Model 1 uA   Standing,   Charge a
                                                                    model /     toggle,
                                                                    transistors model /
                                                                                transistors
=======  ==========  =======  ===========  ==========  ===========  ==========  ==========
tt       d02b132     61.71 %  59.0 %       +2.72 pts   50.6 %       335 / 463   19.69 /
                                                                    nA          19.64 pC
ss_cold  58bc1e8     63.69 %  61.3 %       +2.39 pts   52.84 %      365 / 496   20.85 /
                                                                    nA          20.63 pC
ff_hot   58bc1e8     58.79 %  55.16 %      +3.63 pts   46.4 %       306 / 380   18.74 /
                                                                    nA          19.09 pC
=======  ==========  =======  ===========  ==========  ===========  ==========  ==========

The tt run was made before the bridge delay's clamp at zero went in (commit 58bc1e8), which
its fitted constants do not reach at 10 uA. The working trees of the tt and ff_hot runs
differed from their commits in the README and this file only.

ff_hot misses the specification's 3 points. Three recorded attempts there:

- commit 365da2f (decision law without an offset, rms error 35 %): +3.75 points,
- commit 8ad351c (offset fitted, 4.5 mV at the grid's end, rms error 3.5 %): +3.60 points,
- commit 58bc1e8 (clock path through the lv buffer and COMP2's bridge edge added): +3.63 points.

The model's charge a toggle lies within 0.22 pC of the transistors' at tt and ss_cold and
0.35 pC under it at ff_hot, and its standing input current is 74 to 131 nA lower. Most of that
lies in the tenths of a microsecond around each toggle, where the transistors' COMP2 stays high
longer (0.28 us an event at tt and 0.41 us at ff_hot, against 0.22 and 0.23 us in the model)
and the fast ring draws 2.0 to 3.1 uA from VIN meanwhile. The release in the converter is slower than the comp2 deck's steps predict,
which matches the limit at n2 found for the toggles row at ff_hot (Merging the monitor, the
layout and the control path).
The event reaches the stage clock 33 to 54 ns after COMP2's output crosses V_OUT/2 in the
transistors and within 20 ns in the model (its table's sample). The rest of that lag was not
found. At ff_hot the extra ring time alone is about 0.18 us times 3.1 uA, 0.56 pC a period
or 2.7 % of the input charge, about 1.5 of the 3.6 points. A release law taken from the
converter's own sequence (a tap that rises with the packet while the boost starts) is the next
step, and was not built.

Two changes then moved both sides. The transistor benches had started the monitor at twice its
settled current (Whole converter), and with that mended the three corners read +3.73, +2.19 and
+2.29 points (commit 0247688). The quiescent run, 20 us long, also held no slow ring edge, whose
crowbar charge the transistors pay every half period of the slow ring. The ring deck now fits
f_slow and q_slow, and the model charges q_slow to VIN at every slow edge:

=======  ==========  =======  ===========  ==========  ===========  =========  =========
Corner   Commit      Model    Transistors  Difference  Model 1 uA   f_slow     q_slow
=======  ==========  =======  ===========  ==========  ===========  =========  =========
tt       36519c4     62.44 %  59.57 %      +2.87 pts   47.31 %      4.81 kHz   5.81 pC
ss_cold  bafdbcd     63.40 %  63.15 %      +0.25 pts   49.82 %      6.73 kHz   3.45 pC
ff_hot   36519c4     57.92 %  57.97 %      -0.04 pts   43.46 %      3.17 kHz   8.00 pC
=======  ==========  =======  ===========  ==========  ===========  =========  =========

The row is met at every corner, but at tt by 0.13 points only, and the model's standing input
current now lies 137 nA under the transistors' at tt and 56 and 142 nA over it at ss_cold and
ff_hot, so the split does not agree as well as the totals. Both stand as findings in
signoff/pending. The ring deck of commit bafdbcd ran 420 us, which held too few slow edges at
ff_hot, and runs 640 us since commit 36519c4.

Long runs
~~~~~~~~~

``make model-curve`` and ``make model-loadstep`` rerun the model from the parameter records of
the three model bench runs of the CI run of commit 47c02c2 (``MODEL_RUNS`` set to that run's
folder, model and tool at commit 8bb6a36), and write doc/model_curve.csv and .png and
doc/model_loadstep.csv and .png. All figures there come from the model. The curve covers 15
loads from 0.5 to 100 uA at VIN 2.9, 3.0 and 3.3 V, with each corner's transistor point at
10 uA marked. It misses the specification's 50 % stretch row at 1 uA and 3.0 V at tt (47.29 %)
and ff_hot (43.34 %). Each point is taken over 20 PFM periods, and the slow ring's edges now
carry their charge, so the curve moves by a point or so where a slow edge falls in or out of a
window. The load-step table (five 1 to 100 uA steps at 2.9 and 3.3 V, and a VIN step from 2.9
to 3.3 V and back at 100 uA) meets every load-step limit at every corner: window means 0.994 to
1.025 V, ripple at 100 uA 37 to 141 mV and lowest V_OUT 0.939 to 0.983 V. The model's 140.8 mV
at ff_hot and 3.3 V follows the transistors' 148.5 mV there. The two targets took 34 and 27 s
of wall time on two workers. The earlier tables, of commit 911da92, missed at ff_hot only.

The curve's model starts its monitor at C_L V_REF2 a cycle of the starting load, while the
bench's model starts it where the transistor benches do. benches/common/monitor_dc.spice first
drew C_L V_REF2 a toggle (1.8 % of the load), twice the monitor's settled current, because C_L
is charged once a cycle. The transistor efficiency window of 20 periods is shorter than the
monitor's lag of 40 to 60 cycles, so the transistor figure at 10 uA carried about twice the
settled I_ADP, and the curve's 10 uA points lay 1.2 to 1.8 points above the bench's model figures
(model targets at commit 911da92). The monitor start is now C_L V_REF2 a cycle (0.9 % of the
load) in both, which moves the transistor efficiency, the model bench and the load step's start.

Design failures met
~~~~~~~~~~~~~~~~~~~

- **The quiescent V_OUT current read 29.7 uA.** The monitor's operating-point ties had been
  written for the sense core alone, so in the whole converter they landed on a new, floating
  node, and the monitor's source stood fully on into COMP2's tail. The ties now take the
  converter's instance path.
- **No operating point in the quiescent deck at ss_cold.** With V_OUT on a source and the
  monitor held near zero, gmin and source stepping failed, and the transient operating point left
  in_range low with the ring stalled at VIN and 1.25 uA drawn from VIN. The monitor is now held
  at the efficiency bench's 10 uA start, as in that bench's own steady-state pass, which
  converges at every corner, and its share is taken out of I_Q,OUT.
- **I_ADP jumped to 18 uA in the model.** A first monitor took C_L V_REF2 over the time since
  the last toggle, so two toggles 20 ns apart read as a 20 MHz clock. The monitor now keeps X on
  C_S, as the circuit does.
- **The model retriggered 20 ns after a COMP2 event.** A ring edge and the fall of expired fell
  in the same solver step, and the arbiter saw the ring edge first. boost_timer now reacts to
  clk_arb at once, and each ring edge lands 1 ps after its step.
- **The model read 3.1 points high at tt.** In the transistors a COMP2 event reaches the stage
  clock 33 to 49 ns later, and the fast ring draws 2.6 uA from VIN meanwhile, while the model
  toggled at once. With 25 and 15 ns of level shift and drive in a scratch run of the model the
  difference fell to 2.7 points. The power deck then measured both delays, from a bridge-like
  3 ns edge through the arbiter's lv buffer, at only 2.7 and 17 ns (tt), and with them the model
  read 2.98 points high. Most of the lag lies before the bridge, because COMP2's
  current-limited output takes tens of ns from V_OUT/2 to the bridge's 0.65 V. The comp2 deck
  now fits that edge against the tail, and the model delays pfm_event by it.
- **The model lost regulation at 100 uA.** Its burst detector counted t_warm from the last
  toggle rather than from the boost's start, so a burst never got the short hold-off, the
  retrigger stayed at the first hold-off's rate and V_OUT settled at 0.95 V (tt, 2.9 V). The
  detector now warms from the boost's start, as the circuit's does.
- **COMP2's trip lies low at ff_hot.** With a smallest overdrive of 3 mV the floor-only
  comparator never decided at ff_hot, because its trip sits about 4 mV low there. The deck's
  smallest overdrive is now 5 mV, and the decision law fits the trip's offset from 0.4 V on a
  grid of -2 to 4.5 mV. At ff_hot it lands on the grid's end (4.5 mV), so the law holds only
  for overdrives above that.
- **COMP2's own supply charge is not in the model.** In the comp2 deck the idle monitor draws
  about 43 uA from V_OUT with its integrator unclocked, which swamps COMP2's current, so the
  charge of a decision could not be separated and was left out.

Appendix: simulation cost trials
--------------------------------

Each trial ran a copy of a deck from the partial CI run of commit f6b5504 (extracted core) in
ngspice 45, with four to six runs sharing eight cores, so the iteration counts compare better
than the seconds.

Whole converter, 5 us at a constant 100 uA from the load step's steady state, tt, VIN 2.9 V. The
efficiency is taken over the 15 whole toggles of the window, with the output capacitor's energy
change counted. With the arbiter's XSPICE bridges in the circuit, ngspice cuts trtol from 7 to 1
for the whole circuit; ``set xtrtol`` sets it.

==============================  ==========  ========  ==========  ==========  ==========
Settings                        Iterations  Accepted  Efficiency  Toggle      Lowest
                                            points    (%)         period (ns) V_OUT (V)
==============================  ==========  ========  ==========  ==========  ==========
gear, reltol 1e-4 (as signed)   54,505      11,575    68.42       311.8       0.9789
trap, reltol 1e-4               41,438      8,367     68.36       311.7       0.9791
gear, reltol 1e-3               27,876      5,168     68.53       311.9       0.9790
xtrtol 7, reltol 1e-4           32,141      5,872     68.51       312.0       0.9788
xtrtol 15, reltol 1e-4          26,622      4,446     68.51       311.8       0.9792
xtrtol 7, reltol 2e-4           26,478      4,520     68.55       312.0       0.9789
xtrtol 7, reltol 3e-4           23,988      3,836     68.57       311.9       0.9790
xtrtol 7, reltol 5e-4           20,896      2,994     68.67       312.6       0.9787
xtrtol 3, reltol 1e-3           21,428      3,230     68.65       312.0       0.9788
xtrtol 7, reltol 1e-3           16,423      1,988     69.27       312.3       0.9788
xtrtol 7, trap, reltol 1e-3     9,151       985       68.34       319.7       0.9725
==============================  ==========  ========  ==========  ==========  ==========

Whole runs from the same copies. With xtrtol 7 and reltol 5e-4 the load step at tt and 2.9 V ran
in 477 s against 2,299 s in CI and read 0.99987 and 1.00690 V of lowest and highest window mean
(0.99971 and 1.00692 in CI), 44.4 mV of ripple (45.5) and 0.9118 V lowest (0.9131), and the
efficiency at 100 uA read 64.94 % (64.87) in 238 s (963). The efficiency at 10 uA stopped with a
time step too small at 27.8 us, and the start-up at tt at 66.25 us with each of xtrtol 7 at
reltol 1e-4, xtrtol 3 at reltol 5e-4 and reltol 5e-4 alone, while the signed settings ran past
80 us. In ``signoff sim`` of the load step with xtrtol 7 and reltol 5e-4 all six runs stopped,
from 0.41 to 341 us, and with xtrtol 7 alone in the efficiency deck the three 10 uA runs stopped
(17.5 to 66.6 us) while the 100 uA runs read 64.90, 66.39 and 62.69 % in 9.0 to 10.4 CPU
minutes. No whole-converter deck was changed.

Monitor, 100 cycles at 5 MHz, tt, against ``period/800``. ngspice caps its step at the .tran
step, so the points a cycle follow it; reltol does not move them.

===================================  ==========  ========  ================================
Settings                             Iterations  Accepted  Largest cycle-mean difference
                                                 points    from period/800
===================================  ==========  ========  ================================
period/400 (as signed)               100,686     43,729    0.007 %
period/400, reltol 1e-3              93,377      42,504    0.005 %
period/100                           48,948      17,392    0.169 %, growing with the cycles
period/400, chgtol 1e-16             145,166     55,038    0.005 %
period/50, chgtol 1e-16              91,552      27,918    0.004 %
period/50, chgtol 1e-15              63,597      19,988    0.066 %
period/100, chgtol 1e-15             69,232      22,933    0.078 %
===================================  ==========  ========  ================================

At 1 MHz (tt, 100 cycles) ``period/50`` with chgtol 1e-16 took 95,607 iterations, against
184,744 at ``period/800``, and differed from it by up to 0.46 %. A tighter charge tolerance with a
longer step saved under a tenth of the iterations at 5 MHz, and the bench keeps ``period/400``.

Monitor runs up to 1 MHz with 500 cycles after the step in place of 1,200 (``signoff sim`` of the
lcm bench at 10 kHz, 100 kHz and 1 MHz and every corner, extracted core, with 300 cycles before
the step as signed).
The accuracy and ripple are read before the step and did not move. The overshoot, read against
the last quarter of the run, moved as follows, and the bench keeps 1,200 cycles.

=====================  ======================  ======================
Case                   Overshoot, 1,200 (%)    Overshoot, 500 (%)
=====================  ======================  ======================
tt, 10 kHz             8.11                    7.40
tt, 100 kHz            4.33                    4.68
tt, 1 MHz              3.93                    4.18
ss_cold, 10 kHz        6.77                    6.77
ss_cold, 100 kHz       15.59                   13.64
ss_cold, 1 MHz         6.35                    5.59
ff_hot, 10 kHz         0.64                    0.64
ff_hot, 100 kHz        6.91                    4.51
=====================  ======================  ======================

The 1,200-cycle figures are those of the CI run of commit c60a965. The run at ff_hot and 1 MHz
was stopped before it ended and is not in the table.


A third value was tried in the four whole-converter decks (``set xtrtol=5``, ``signoff sim`` of
the efficiency, load-step, start-up, no-load and model benches on commit 2661962). Copies of the
start-up at tt to 80 us took 50,509 iterations as signed, 42,661 with xtrtol 2, 38,327 with 3,
35,814 with 4 and 33,813 with 5, and passed the first toggle at 66.2 us, where xtrtol 7 stops. The
load-step copy above took 45,367, 40,681 and 32,141 iterations with xtrtol 2, 3 and 7. In the
whole runs the efficiency at ss_cold and 10 uA stopped at 34.56 us with xtrtol 5, with V_OUT at
1.019 V between toggles, and the runs still going were stopped then. Every stop had the same step
of 1.25e-19 s and no trouble node. ngspice's d_cosim, read in ngspice's source, cannot take back a
time step: it steps the Verilated arbiter when a step converges, and it warns "XSPICE time is
behind vtime" when ngspice hands it a time at or before the arbiter's own, which the signed runs
log too. Which of its breakpoints makes the tiny step was not traced, and the decks keep trtol
at the value that ngspice sets.
