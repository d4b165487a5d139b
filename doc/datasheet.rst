Saiflux datasheet
=================

Saiflux is a fully integrated switched-capacitor buck converter for IHP SG13G2. It supplies an
always-on domain with 1.0 V from a 2.9 to 3.3 V input at loads of 1 to 100 uA, over 0 to 70 C,
with no external component. Two complementary series-parallel 2/5 stages run in opposite phases
and are clocked by a pulse-frequency loop around an adaptive-bias comparator (COMP2), whose tail
current follows the load through a switched-capacitor load-current monitor. The comparator is
therefore fast at heavy load and costs nanoamps at light load.

A start-up and fail-safe path (COMP1 and a current-starved ring oscillator, both from VIN) clocks
the stages while V_OUT is out of range. A clock arbiter hands the stages from the ring to the PFM
loop once V_OUT is in range and COMP2 has reported it high, and falls back to the ring when PFM
edges stop. A guard comparator, awake only while the ring runs fast, holds every toggle that the
arbiter times while V_OUT is above about 1.028 V.

The architecture follows H. Asano, T. Hirose, Y. Kojima, N. Kuroki and M. Numa, "A Wide Load Range
Switched Capacitor DC-DC Converter with Adaptive Bias Comparator for Ultra-Low-Power Power
Management Integrated Circuit", Sections 2 and 3.

Block diagram
-------------

::

              VIN (2.9-3.3 V, hv domain)                              VOUT (1.0 V, lv domain)
   ring_osc --clk_ring--+------------------------> level_down --> clock arbiter (RTL)
     ^ fast/slow        |                                            ^ pfm_event  |clk_arb |ring_fast
   comp1 --in_range-----+--> clock_select <--level_up <--------------+------------+        |
     ^ tap_b            |         |clk                               |                     v
   divider              |     nonoverlap --ph1 ph1b ph2 ph2b--> gate drivers --> stages A, B --> VOUT
     tap_a -------------+--------------------------------> sense core: COMP2 --pfm_event--> arbiter
                                                               ^ I_B + I_ADP (+ boost)
                                   g1/g2 (VIN level) --> sense core: monitor (C_L, integrator)
   bias (I_B = 1.2 nA) --> comp1, ring_osc, COMP2, monitor        decap (hv NMOS, 0.9 nF) on VOUT

Pins
----

======  =========  ===============  =====================================================
Pin     Direction  Range            Function
======  =========  ===============  =====================================================
VIN     supply     2.9 to 3.3 V     Input supply, hv domain and power stages
VOUT    output     1.00 V +/- 40 mV Regulated output, also the supply of the lv control
VSS     ground     0 V              Ground and substrate
VREF1   input      0.4 V            Reference of COMP1 and COMP2, gate load only
VREF2   input      0.3 V            Reference of the load-current monitor, gate load only
IBIAS   input      1.2 nA           Bias current sunk into the IP, sets every bias
======  =========  ===============  =====================================================

Operating conditions
--------------------

=================================  ===============================  ==========================
Condition                          Range                            Note
=================================  ===============================  ==========================
Input voltage VIN                  2.9 to 3.3 V
Load current                       1 to 100 uA                      0 uA is allowed (no-load row)
Output capacitance outside the IP  200 pF                           on-chip, cap_cmim
Ambient temperature                0 to 70 C
VREF1, VREF2                       0.4 V, 0.3 V                     source impedance up to 1 MOhm
IBIAS                              1.2 nA                           source impedance 20 GOhm or more
=================================  ===============================  ==========================

The IP holds 0.9 nF of hv NMOS decap on VOUT. Every figure below was simulated with the
references fed through 1 MOhm and 2 pF, and I_B from a source of 20 GOhm and 1 pF.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The arbiter's own supply current is not in these figures. The digital flow's power report of the
routed arbiter gives 7.55 uA at 1.0 V with clk_ring at 2.47 MHz and COMP2 and expired at 2.3 MHz,
as at 100 uA of load (typical library scaled from 1.2 V, logic_flow bench of the same run). At
the typical library it falls roughly with the toggle rate at lighter loads. The cells' leakage at
fast and hot corners, which does not fall with load, is not in this estimate. The routed arbiter
holds 162 cells in 2,315 um2.

Further characteristics
~~~~~~~~~~~~~~~~~~~~~~~

These figures come from runs outside the sign-off, each named beside it.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Source and run
   * - COMP2 input-referred noise, rms (estimate)
     - floor tail (about 55 nA), 10 Hz to 1 MHz
     - 411 uV
     - 382 uV
     - 473 uV
     - .noise of the schematic COMP2 and divider, ``make noise`` at commit 7b1c2e7
   * - COMP2 input-referred noise, rms (estimate)
     - 1 uA of I_ADP on the floor, 10 Hz to 1 MHz
     - 80.9 uV
     - 74.7 uV
     - 91.5 uV
     - as above
   * - COMP2 input-referred white noise density (estimate)
     - floor tail / 1 uA of I_ADP, 100 kHz
     - 339 / 79.5 nV/rtHz
     - 317 / 72.6 nV/rtHz
     - 382 / 91.1 nV/rtHz
     - as above
   * - COMP1 out-of-range and in-range thresholds on V_OUT
     - slow ramp
     - 0.876 to 0.883 V, 0.905 to 0.907 V over all seven cases
     -
     -
     - range_edge block bench, schematic, tools/blocksim (design notes, Corners and crossings)
   * - Fast ring rate
     - ring_fast high
     - 2.10 to 2.74 MHz over six cases, 1.34 MHz at ss and 70 C
     -
     -
     - ring_osc block bench, schematic, tools/blocksim (design notes, Corners and crossings)

The noise figures are estimates: ngspice has no periodic noise analysis, its devices make no
noise in a transient, and each figure is taken at a static bias at COMP2's trip point. The
divider's rhigh units were first checked to make thermal noise (4kTR within 0.1 %). Referred to
V_OUT through the 2/5 tap, the floor's 0.38 to 0.47 mV rms is 0.95 to 1.18 mV, under COMP2's
2.6 to 4.4 mV of hysteresis.

Typical curves
--------------

.. include:: curves.rst

Integration notes
-----------------

- The flying capacitors take 400,000 um2 of MIM in 72 cap_cmim units of 8.33 pF, over the kit's
  recommended total of 174,800 um2 a chip (rule MIM.gR). Each unit respects the 5,625 um2 device
  limit (MIM.g). The excess is not verified against the kit's yield data, which this kit does not
  give.
- The logic's own supply current is not in any transistor figure, because the co-simulated arbiter
  draws none in ngspice. Its estimate from the digital flow's power report is given with the
  electrical characteristics.
- If COMP2 is stuck reporting V_OUT low, the guard holds V_OUT near its 1.028 V trip, one toggle
  above it at most (up to about 57 mV at 3.3 V); the logic bench's model reads window means of
  1.051 to 1.052 V at 10 uA and 3.3 V. Before COMP1 reports V_OUT in range the ring reaches the
  stages around the arbiter, so the guard cannot hold those edges. If it is stuck reporting V_OUT
  high, PFM toggles stop and COMP1 and the ring keep V_OUT between about 0.88 and 1.04 V: after
  each COMP1 reset the ring clocks the stages until the hand-over, and its two or three toggles lift
  V_OUT well above COMP1's in-range threshold (logic bench case comp2_stuck_low on the arbiter of
  commit 42cb59f, model; not run on transistors).
- The sense core (COMP2 and the monitor) is drawn and its extracted netlist (capacitance only) is
  simulated in every figure that involves it. Every other block is simulated from its schematic
  with estimated wire loads.

What is not verified
--------------------

- **MIM area.** The flying capacitors exceed the kit's recommended MIM total a chip (MIM.gR) by
  a factor of 2.3. No yield figure backs that area.
- **Logic supply current.** No transistor figure holds the arbiter's own current, because d_cosim
  models it ideally. The flow's power report of the routed arbiter gives the estimate stated
  above, at a stated activity and scaled from the library's 1.2 V to 1.0 V.
- **Noise.** COMP2's noise is an estimate from .noise at a static bias. Its effect on the PFM
  loop is not simulated.
- **Layout.** Only the sense core is drawn and extracted. The power stages, drivers, COMP1, the
  ring, the bias and the divider are simulated from their schematics with estimated wire loads.
- **Start-up overshoot.** From a discharged chip V_OUT peaks at 1.094 V at tt, 1.081 V at ss_cold
  and 1.152 V at ff_hot (start-up plot), against the project's 1.10 V row, which stays open at
  ff_hot: there three ring edges reach the stages after the guard trips and before COMP1's
  in-range edge.
- **Open rows.** These stand in the project's pending list with their best figures: two stage
  toggles a COMP2 event at 1 uA, ff_hot and 2.9 V (limit 1.2); the start-up peak at ff_hot; the
  ripple at 100 uA, ff_hot and 3.3 V, 149.6 mV against the 100 mV margin row and the 150 mV
  specification row; the fast ring at 1.34 MHz at ss and 70 C, under the plan's 1.5 MHz; a 0.44 V
  runt on expired at ss and 70 C when a COMP2 event meets an expiry; the stretch rows of 65 % at
  100 uA and tt (64.9 %) and the model's 1 uA efficiency (47.3 and 42.4 % at tt and ff_hot).
- **Guard mismatch.** The guard's trip was simulated at three corners without mismatch.
- **Runs not made.** The whole converter in RING mode at 100 uA and the whole converter with
  COMP2 stuck have not been run on transistors (the logic bench runs both stuck cases around the
  model).
