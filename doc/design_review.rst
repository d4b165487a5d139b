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
     - loadstep at 2.9 V (vout_mean_low), startup. The arbiter block bench shows a retrigger. The
       self-checking logic bench is not built yet.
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
     - The arbiter block bench shows the watchdog and a stuck-high COMP2 after reset. The
       whole-circuit run with COMP2 stuck is not covered yet.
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
     - power_stage schematic. The sense_core DRC is not covered yet (no layout).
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
