Design review
=============

The plan was reviewed twice against the specification before design work. Each fault below has
its failing case, severity, the fix that was built or the reason for none, and the test or run that
covers it today. "Not covered yet" means that no run in the project shows the case so far.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The toggle flip-flop moves only on a rising COMP2 edge. After the 1 to 100 uA step COMP2
       decides late with V_OUT 90 mV low, the packet leaves V_OUT below 1.0 V, no further edge
       comes and V_OUT falls to COMP1's reset. A hand-over below 1.0 V stalls the same way.
     - While COMP2 stays high the fast ring retriggers the flip-flop, each retrigger on a ring
       edge once the retrigger timer (R2-1) has expired since the last toggle. Hand-over to PFM
       waits for COMP2 to report V_OUT high.
     - loadstep at 2.9 V (vout_mean_low), startup. The arbiter block bench shows a retrigger, and
       the logic bench's heavy-step cases check every retrigger's cause (logic_retrigger).
   * - DR-2
     - high
     - A 500 kHz ring carries 100 uA only at 0.62 to 0.88 V, below COMP1's release, so after a
       fall-back V_OUT sits near 0.7 V.
     - The fast ring runs at 1.5 MHz or more at ss_cold and 2.9 V.
     - The ring_osc block bench prints the fast frequency at tt, ss_cold and ff_hot. The
       whole-circuit run in RING mode at 100 uA is not covered yet.
   * - DR-3
     - high
     - A five-transistor OTA cannot drive the LCM source gate above its tail, so I_ADP is set by
       sizes instead of f.
     - Current-mirror OTA whose output reaches V_OUT - 0.1 V, source PMOS near W/L = 2.
     - lcm at 10 kHz at every corner (iadp_error).
   * - DR-4
     - medium
     - An lv NMOS of W/L = 1/1 leaks 6.3 nA at ff_hot, which breaks nanoamp mirrors and COMP2's
       second stage.
     - Every lv NMOS under 50 nA has W/L of 1/30 or less, or is hv. The bias diode is hv.
     - loadstep at ff_hot and 3.3 V, lcm at 10 kHz at ff_hot, the COMP2 delay block bench at
       ff_hot.
   * - DR-5
     - medium
     - After the 100 to 1 uA step C_L stops switching, the OTA rails, I_ADP turns off and COMP2
       runs on 1.2 nA with a delay of tens of us.
     - The LCM OTA keeps a floor bias from I_B copies, and unit I_B copies into X and into the
       I_ADP output keep the source from switching fully off.
     - loadstep (the 1 uA window after the step back, in vout_mean_low).
   * - DR-6
     - low
     - A stuck COMP2 drains V_OUT to COMP1's reset before the watchdog, and re-entry to PFM
       repeats with no sign that COMP2 works.
     - Re-entry waits for COMP2 to report V_OUT high, and the watchdog counts 24 ring cycles
       without a toggle.
     - The arbiter block bench shows the watchdog and a stuck-high COMP2 after reset. The logic
       bench runs COMP2 stuck low and stuck high around the model (logic_bench). The
       whole-circuit transistor run with COMP2 stuck is not covered yet.
   * - DR-7
     - medium
     - About 1,500 toggles at 300 time steps and 16 ms a step overrun the CI budget.
     - Fewer than 330 transistors, every whole-circuit bench (start-up aside) starts from a
       steady state, efficiency over 20 PFM periods, a time-out for each bench.
     - CI's own time (58.7 minutes on 8 cores, over the 30 minutes aimed at), and the CPU
       minutes of each bench in the README.
   * - DR-8
     - low
     - A 50 pF cap_cmim unit breaks MIM.g, and the flying capacitors exceed MIM.gR.
     - Units of 8.33 pF as repeated instances, decap from hv NMOS only, bottom plate as explicit
       capacitors, MIM.gR excess stated in the README.
     - power_stage schematic, and the DRC of the drawn sense core (signoff/sense_core.toml).
   * - DR-9
     - low
     - Half the 3.3 V jump is 27 mV, not 20 mV, so the light-load mean at 3.3 V has less margin.
     - Budget corrected.
     - loadstep at ff_hot and 3.3 V (vout_mean_high).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - At 1 uA and 3.3 V one toggle is enough, but COMP2's 10 to 15 nA tail releases slowly and
       the fast ring retriggers every half period meanwhile, pumping V_OUT towards 0.4 VIN.
     - A retrigger timer in sense_core charges two 20 fF ramps from a quarter copy of COMP2's
       tail, one reset by each phase, so its delay scales with COMP2's release. Its block bench gave
       43 us at a 1.2 nA tail, 2.7 us at 20 nA and 31 ns at 1.8 uA (tt), before the timer's
       floor copy was raised with COMP2's own floor to 40 I_B; that bench was not rerun since.
       The arbiter retriggers only on a ring edge after the timer has expired. Before it, one COMP2 event at no load pumped V_OUT
       from 0.99 to 1.18 V.
     - loadstep at 3.3 V (vout_mean_high in the 1 uA windows), noload, the retrigger_timer and
       arbiter block benches.
   * - R2-2
     - medium
     - The monitor loop crosses near its own clock rate, so I_ADP pulses within a cycle while the
       cycle-averaged rows still pass.
     - The lcm bench also prints iadp_ripple_pct, the peak-to-peak of I_ADP within a settled
       cycle over its mean. The loop is not yet compensated below f at every rate.
     - lcm (iadp_ripple, a row of the project's own configuration, pending).
   * - R2-3
     - high
     - The start-up budget leaves out charging the nanoamp bias lines from a discharged chip, and
       the steady-state start of every other bench hides it.
     - The start-up bench starts every node discharged and fails unless V_OUT ends within 0.96 to
       1.04 V. The bias has a current-limited pre-charge while COMP1 reports V_OUT out of range.
     - startup at every corner, the startup_path block bench.

Third review
------------

The landed whole circuit was read as netlists and run with the project's benches at tt and other
corners (schematic). Its faults lie between the blocks, at the mode changes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - high
     - After the 1 to 100 uA step (loadstep, tt, 2.9 V) the retrigger timer ran on a quarter of
       COMP2's floor, because I_ADP was a few pA, and let a ring edge through only 1.7 and 3.1 us
       after each toggle. Two toggles came in 5 us and V_OUT fell from 1.02 to 0.58 V.
     - The timer left sense_core for a top-level cell, boost_timer, restarted by every edge of
       clk_arb. It adds about 1 uA to COMP2's tail for about 0.9 us after every toggle, from a
       local 20 I_B line, so COMP2's release no longer waits for I_ADP. Its hold-off ramps set
       expired (about 0.43 us after an idle period, 0.25 us within a burst), and the arbiter
       toggles again on each rising edge of expired while pfm_event is high. The load step's first
       light-load window starts 20 us after the bench's own hand-over from the ring, which clocked
       the stages three to four times before it and had pumped V_OUT to 1.157 V at tt and 3.3 V.
     - loadstep at every corner and both supplies, the project rows loadstep_vout_min (lowest V_OUT
       after the step at least 0.88 V) and toggles_per_event (listed in signoff/pending at ff_hot
       and 2.9 V, with three attempts in the design notes), the boost_timer block bench.
   * - R3-2
     - high
     - COMP1 reported out of range about 4 us late (at 0.58 V) and back in range 10 us late.
     - COMP1's tail and gain stage went to about 32 I_B each with shorter loads. The range_edge
       block bench gives 0.57 to 0.78 us out and 0.81 to 1.07 us back for 20 mV beyond each
       threshold, at tt, ss_cold, ff_hot and the four crossings (schematic).
     - range_edge block bench at seven cases (outside CI), noload_current for its cost.
   * - R3-3
     - high
     - At COMP1's in-range edge pb_hv fell 0.35 V and the ring ran at 70 to 80 MHz for 2 us. In
       RING the fast ring slowed to 0.86 MHz. At start-up IBIAS sat at -0.25 V and jumped at the
       in-range edge. The pre-charge PMOS's 1 pF gate put about 0.7 pC into IBIAS at each edge.
     - The pre-charge is a mirror whose reference branch sits away from IBIAS and which a pb_hv
       copy turns off once the lines carry about 1 nA. pb_hv has 1 pF to VIN and pb_lv its
       capacitor to V_OUT. The ring's nb and pb lines have no capacitor, and its switches have
       half-size dummies on the opposite phases. The ring's switches later moved to the rails,
       with the starving devices at each stage's output, which also ended its stops (R3-4).
       ring_switch reads 0.252, 0.209 and 0.102 us at ff_hot, tt and ss_cold (signoff sim,
       schematic ring).
     - range_edge block bench (pb_hv, IBIAS and the ring through every in_range edge), the project
       row ring_switch (slow to fast within 0.3 us) through the ring_switch deck, startup.
   * - R3-4
     - high
     - ngspice stopped with "Timestep too small" at COMP1's edges.
     - Three stops met while building the fixes were each traced to a node that a slow edge crossed
       inside a loop (a loop around IBIAS in the pre-charge, an rhigh resistor switched by VIN, the
       boost timer's slow switch-off) and mended in the circuit, each in the design notes. The stop
       reported at COMP1's edge was not reproduced. The load step stopped at tt and 3.3 V
       (301.5 us) and at ff_hot and 2.9 V (317.3 us) on the first sense core layout, and none of
       its six runs stopped on the two later layouts. The ring_switch deck then stopped at ff_hot
       at node ibias, and the start-up at ff_hot at 55.2 us while the ring ran, both a NaN from a
       starved inner node of the ring that a Newton step threw past its rail into the hv
       avalanche term. With the ring's switches at the rails and a capacitor on each inner node,
       the start-up and ring_switch run through at every corner, and all 91 block-bench runs of
       the second pass (seven cases) ran through.
     - startup and loadstep at every corner, ring_switch, the block benches at the crossings.
   * - R3-5
     - medium
     - The monitor loop rang at low clock rates (X overshot 35 % at 10 kHz) and I_ADP rippled 74 %
       within a cycle.
     - A switched-capacitor integrator moves C_I (X - V_REF2) onto C_F once a cycle, so the gain
       a cycle (10 fF over 4.17 pF) does not depend on f. A proportional slew path copies the
       excess of a 1:6 comparator into X and iadp while X is more than about 65 mV low. The lcm
       bench runs 200 cycles before the step and 1,200 after it (500 and 2,600 at 5 MHz), and
       fails a run shorter than five settling times or one that still drifts before the step.
     - lcm at every rate and corner (lcm_stability, iadp_error, iadp_ripple), the lcm_slew block
       bench (I_ADP reached 67 % of its final value 40 us after a 33 kHz to 2.8 MHz clock step).
       The overshoot figure moves with the time step at 100 kHz (design notes), and its highest
       reading at any step tried is 19.7 %.
   * - R3-6
     - medium
     - CI took 58.7 minutes. The load step ran 942 toggles where about 110 regulate.
     - After R3-1 to R3-3 the load step runs 65 to 166 toggles in 6.4 to 13.3 CPU minutes, and the
       start-up, with the rail-switch ring, 407 to 459 toggles in 26.1 to 29.4 (CI run of commit
       e806054, band layout). That CI run took about 59 minutes on 8 cores with nothing else
       running, still over 30: its runs add up to about 330 CPU minutes, most of them in the
       three start-ups and the twelve monitor runs. A monitor bench at a coarser time step was
       tried and not kept (design notes). Each bench's CPU minutes are in the README.
     - CI's own time.
   * - R3-7
     - low
     - ``make sim`` ran all four whole-converter benches, over an hour at tt.
     - ``make sim`` runs the efficiency bench at 10 and 100 uA and plots V_OUT. The load step,
       start-up and no-load benches have targets of their own.
     - ``make sim``.

Review of the control change
----------------------------

Before it was built, the control change (tail boost, short hold-off, fast COMP1, a pre-charge
without injection, ring dummies) was worked through by hand by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C-1
     - high
     - The boost starts only at a toggle, so the first decision after the 1 to 100 uA step still
       runs on COMP2's floor. If the next toggle must wait for a ring edge, V_OUT can reach 0.87 to
       0.885 V at ss_cold and 2.9 V, depending on the ring's phase at the step.
     - The arbiter toggles on each rising edge of expired while pfm_event is high, so the second
       toggle follows the hold-off and not the ring's phase. tools/stepsweep reruns the load
       step at later instants of the light-load PFM period.
     - loadstep_vout_min at every corner (one step instant each), and tools/stepsweep at tt and
       3.3 V on the schematic core (four instants, 0.933 to 0.939 V). The sweep at ss_cold and
       2.9 V was not run.
   * - C-2
     - medium
     - A hold-off shorter than COMP2's release after a light-load event gives a second toggle and a
       122 mV jump at 3.3 V.
     - A burst detector lengthens the first hold-off after an idle boost (391 to 473 ns) and keeps
       the short one within a burst (232 to 279 ns), boost_timer block bench at three corners.
     - loadstep at 3.3 V (vout_mean_high, 1.020 V at tt and 1.025 V at ss_cold in the CI run of
       commit e806054, with the load-step measurement's 20 us skip), and the project row
       toggles_per_event (at most 1.2 toggles a COMP2 event in the 1 uA windows).
   * - C-3
     - high
     - A pre-charge that works runs every bias copy 18 to 43 times high while out of range, the
       ring's fast line included, and leaves it high for about 20 us per pF of IBIAS after the
       in-range edge.
     - The pre-charge is turned off by a pb_hv copy once the lines carry about 1 nA instead of at
       in_range, and IBIAS keeps only its wire capacitance. No fixed limiter on the ring's stages
       was added.
     - range_edge block bench, startup.
   * - C-4
     - high
     - An rhigh pre-charge resistor switched at its VIN end dumps about 3.5 pC into IBIAS when the
       switch opens.
     - The rhigh resistor was dropped (it also stalled ngspice) for a long PMOS with its gate at
       VSS in a reference branch away from IBIAS.
     - range_edge block bench.
   * - C-5
     - medium
     - COMP2's second stage copies the tail, so a boost costs 2 to 2.5 pC a toggle rather than
       1 pC, and the model must carry it.
     - Measured: 1.3 to 2.9 pC from V_OUT a toggle over the corners (boost_timer block bench).
       The model's boost charge a toggle is fitted from the boost_timer deck of the model bench.
     - efficiency at 10 uA and the model bench (model_agreement).
   * - C-6
     - low
     - A 1 uA copy on pb_lv doubles its gate load and kicks every pb_lv copy at each boost edge.
     - The boost and the ramps run on a local line (a 20 I_B copy of IBIAS into its own diode), so
       pb_lv carries none of them.
     - boost_timer block bench.
   * - C-7
     - low
     - A 1 us COMP1 needs a 40 to 50 nA gain stage, so the no-load current rises to about 180 to
       210 nA, and the 1 uA stretch efficiency falls to about 47 %.
     - Accepted. The no-load row still holds (194.3 nA at tt in the CI run of commit e806054,
       with the rail-switch ring).
     - noload at tt.

Fourth review
-------------

The landed design (commit 1c25fbe) was read as netlists and waveforms of the project's own
benches through ``signoff sim`` (extracted sense core). R4-1 (the standing current) and R4-5,
R4-6, R4-8, R4-9 and R4-11 (the monitor's figure, the cost of CI, the ring at 100 uA, the
step-instant sweep and the set-up of ``make sim``) are not worked on here and are listed in
signoff/pending; the rows below are the control's.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-2
     - high
     - After the start-up's hand-over COMP2 reported V_OUT low while it was high, and the retrigger
       pumped V_OUT towards 0.39 VIN: 1.294 V at ff_hot and 3.3 V, 1.178 V at tt, for 20 to 36 us.
       Every pb_lv copy ran tens of times high, COMP2's tail held the slew copy and a boost
       restarted every 0.2 us, and COMP2's first stage had no gain. No block watched V_OUT above
       its range.
     - The guard (a comparator from V_OUT, awake only while ring_fast is high) holds every toggle
       that the arbiter times while V_OUT is above about 1.028 V, and the arbiter's stage clock is
       the toggle parity through both modes so that the ring's edges are held too. The start-ups
       ran 48 to 78 toggles against 407 to 459, settled in 87 to 99 us, and peaked at 1.094,
       1.081 and 1.152 V (tt, ss_cold, ff_hot). At ff_hot the peak comes before COMP1's in-range
       edge, while clock_select passes the ring around the arbiter, and after it the hold-offs run
       fast on the high bias lines. Not fixed: IBIAS stands 123 to 170 mV over its settled value
       after the in-range edge, so the copies are not within a factor of 2; COMP2 still stays at
       "V_OUT low" at the monitor's largest tail (6.6 uA, comp2_delay's third device). A pre-charge
       stop taken from in_range and a ring slowed by the guard were tried and not kept (design
       notes, Control margins).
     - startup (startup_peak, in signoff/pending at ff_hot; startup_settle_margin;
       ibias_over_mv and pb_lv_vsg_over_mv printed), the guard and arbiter block benches, the
       logic bench's comp2_stuck_high at 3.3 V and over_mode_changes, the comp2_delay block
       bench.
   * - R4-3
     - high
     - After the 1 to 100 uA step at ff_hot and 3.3 V the loop relaxed for about 22 us, V_OUT
       falling from 1.045 to 0.905 V in each gap because the boost had ended and I_ADP was still
       low; ripple 139 to 149.8 mV against the 150 mV row.
     - A boost extension within a burst (a latch that holds the boost while COMP2 still reports
       V_OUT low at its end, closed 1.5 us after the toggle or at COMP2's next edge) was built and
       run, and not kept: COMP2 has always released by the boost's end after a burst, so it never
       acted, and its latch stopped the load step at ff_hot (design notes, Expired latch and burst
       extension). The guard does not touch this case.
     - loadstep (ripple_100u and ripple_100u_margin, the latter in signoff/pending at ff_hot and
       3.3 V).
   * - R4-4
     - medium
     - expired could show a 0.44 V runt at ss and 70 C when a COMP2 event met an expiry, at a
       clock pin of the arbiter.
     - A latch set by each hold-off ramp and cleared by the toggle, clear-dominant, removed the
       runt at all seven cases of the boost_timer block bench, but it stopped the load step at
       ff_hot in each of five variants, so boost_timer is unchanged.
     - boost_timer block bench (crossing_boost_burst_ss_hot stays in signoff/pending).
   * - R4-7
     - low
     - toggles_per_event reads 2.0 at ff_hot and 2.9 V, where COMP2 releases about 0.62 us after a
       toggle, past the 0.47 us first hold-off.
     - Not attempted in this change; the cure still lies in COMP2's release.
     - loadstep (toggles_per_event, in signoff/pending).
   * - R4-10
     - medium
     - I_ADP read +14.05 % at ff_hot and 10 kHz and -11.9 % at ss_cold and 5 MHz, near the 15 %
       row.
     - At ff_hot the leakage of the lv OTA loads offset the integrator's virtual ground: hv NMOS
       loads brought 10 kHz to +3.03 %. At ss_cold and 5 MHz the X-side copies saw another V_DS
       than iadp's: a cascode (lv PMOS 5/1 um, gate at VREF2) gives them the copy's V_DS, +0.59 %
       (design notes, Sense path).
     - lcm at every rate and corner (iadp_error, iadp_error_margin at 10 %).
   * - R4-12
     - high
     - The watchdog read activity from the toggle parity, so a ring cycle with two toggles counted
       as idle, and at 100 uA, tt and 3.3 V the arbiter fell back to RING while the stages toggled
       at 1.57 MHz.
     - Each COMP2 and expired toggle sets a flag apart from a copy taken at every rising ring
       edge, and the copy that changed is read a ring cycle later, so any number of toggles in a
       ring cycle counts.
     - logic bench: watchdog_paired_edges and watchdog_ratio at 1, 1.5, 2, 2.37 and 3 times the
       ring's rate, 30 ring cycles at each of eight phases, no fall-back (logic_bench).

Review of the guard and watchdog change
---------------------------------------

Before it was built, the change (the guard, the arbiter's hold and watchdog flags, the boost
extension within a burst and the expired latch) was given with the specification and the
architecture to a reviewer who had no part in it, who worked it through by reading. The reviewer
found sound: a request and acknowledge between each toggle's flag and the ring edge that reads it,
a guard that only blocks and never toggles, a latch cleared by the toggle, an extension that ends
at COMP2's next edge, and the cost estimate of a guard powered only while ring_fast is high.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G-1
     - high
     - Retriggers come 0.23 to 0.47 us apart, so a guard that decides later than about 0.15 us
       after a toggle's step lets the next one through.
     - The guard decides 40 to 79 ns after a 22 mV step at the tap.
     - guard block bench at tt, ss_cold and ff_hot.
   * - G-2
     - medium
     - The trip must lie above COMP2's band and below the 1.04 V aim over mismatch: about 1.02 to
       1.025 V, with a mismatch run.
     - The trip is 1.028 V at all three corners. No mismatch run of the guard was made.
     - guard block bench; mismatch not covered.
   * - G-3
     - high
     - A ring-mode clock switched between the ring and the parity by the guard would glitch at
       each change.
     - The stage clock is the parity in both modes, each ring edge's bit enabled by ``over`` low
       at that edge, and PFM's toggles continue the same parity, with no latch.
     - logic bench (over_mode_changes), arbiter block bench.
   * - G-4
     - medium
     - The guard wakes with ring_fast, so it is blind at a COMP2 edge and for its wake time after
       it; it should stay on for about 1 us after a toggle.
     - Not built. In the start-up at ff_hot one retrigger 130 ns after the first PFM event
       passed before the guard woke.
     - startup (startup_peak, pending at ff_hot).
   * - G-5
     - low
     - The guard's tail switching on kicks tap_a and VREF1 through the pair's gates.
     - 1.6 mV at VREF1 through 1 MOhm and 2 pF. tap_a carries 10 pF of divider capacitance and was
       not measured.
     - guard block bench (kick_mv).
   * - G-6
     - medium
     - pb_lv follows IBIAS's pre-charge; its capacitor should stay at 2 pF or less, or the line
       get a pre-charge of its own.
     - Not built; the bias lines are unchanged.
     - startup (pb_lv_vsg_over_mv printed).
   * - G-7
     - high
     - COMP2 must decide at the monitor's largest tail (about 5.5 to 8.7 uA with the slew copy);
       clamp only the slew copy.
     - Not built. comp2_delay's third device stays at "V_OUT low" at 6.6 uA at all three corners;
       the guard bounds the result.
     - comp2_delay block bench.
   * - G-8
     - medium
     - The burst latch must be set only if COMP2 still reports V_OUT low at the boost's end, and
       close within about 1.5 us.
     - Built so, and not kept (R4-3).
     - boost_timer block bench on the branch that was not merged.
   * - G-9
     - medium
     - The watchdog falls back while the guard holds every toggle; document it, and drive
       non-integer ratios and a phase sweep in the bench.
     - A fall-back while every toggle is held is intended (the ring then waits under the guard
       too). The bench drives 1.5 and 2.37 times the ring's rate and eight phases of each ratio.
     - logic bench (watchdog_ratio, over_mode_changes).
   * - G-10
     - medium
     - The expired latch must be clear-dominant, and a set and clear within a gate delay can still
       leave a runt.
     - Built clear-dominant on the branch; the residual window is stated in the design notes. Not
       kept (R4-4).
     - boost_timer block bench on the branch that was not merged.
