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
- **The 10 kHz LCM bench ran far too long.** ngspice limits its step to the ``.tran`` step, so the
  bench takes ``period/400``.
- **The monitor's overshoot after a V_REF2 step is 114 to 2,200 %.** This is not ringing (X itself
  overshoots only 0.3 to 8 %). The step puts C_S times 10 mV of extra charge through the source
  PMOS, and the copy passes it on to I_ADP. Halving C_S roughly halved (overshoot + 100 %), and
  four times the Miller capacitance moved it only from 583 to 565 %. To reach 20 % the loop would
  have to cross below f C_L / C_S, which needs some 450 to 580 pF of compensation. The row stays
  open with its best figure.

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
