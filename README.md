# Saiflux

Saiflux is a fully integrated 2/5 switched-capacitor buck converter for IHP SG13G2. It supplies an
always-on domain with 1.0 V from a 2.9 to 3.3 V input, at loads of 1 to 100 uA, into 200 pF of
on-chip output capacitance. Two series-parallel 2/5 stages run in opposite phases and are clocked
by a pulse-frequency loop. COMP2 compares 2/5 of V_OUT with V_REF1, and each time V_OUT falls below
1.0 V its edge toggles the stages. COMP2's tail current is I_B + I_ADP, where a switched-capacitor
load-current monitor (LCM) makes I_ADP = f C_L V_REF2 from the same clock, so the comparator is
fast at heavy load and costs nanoamps at light load. COMP1 and a current-starved ring oscillator
clock the stages at start-up and after a fault. A clock arbiter in SystemVerilog hands the stages
from the ring to the PFM loop and back.

Every toggle also starts boost_timer, which adds about 1 uA to COMP2's tail for about 0.9 us, so
COMP2 releases quickly whatever I_ADP is, and sets the hold-off after which the arbiter may toggle
again while COMP2 still reports V_OUT low. The monitor's loop is a switched-capacitor integrator
whose gain a cycle does not depend on the clock rate. A guard comparator, awake only while the
ring runs fast, holds every toggle that the arbiter times while V_OUT is above about 1.028 V,
whatever COMP2 reports. The sense core (COMP2 and the monitor) is
drawn by layout/sense_core.py, and every bench that holds it simulates its extracted netlist.

The architecture follows H. Asano, T. Hirose, Y. Kojima, N. Kuroki and M. Numa, "A Wide Load Range
Switched Capacitor DC-DC Converter with Adaptive Bias Comparator for Ultra-Low-Power Power
Management Integrated Circuit" (Kobe University), Sections 2 and 3.

## Block diagram

```
            VIN (2.9-3.3 V, hv domain)                                  VOUT (1.0 V, lv domain)
 ring_osc --clk_ring--+--------------------------> level_down --> arbiter (clock_arbiter.sv, d_cosim)
   ^ fast/slow        |                                               ^ pfm_event   |clk_arb  |ring_fast
 comp1 --in_range-----+--> clock_select <--level_up <-----------------+-------------+         |
   ^ tap_b            |         |clk                                  |                       v
 divider              |     nonoverlap --ph1 ph1b ph2 ph2b--> gate_driver x4 --> power_stage A, B --> VOUT
   tap_a -------------+--------------------------------> sense_core: comp2 --pfm_event--> arbiter
                                                                    ^ I_B + I_ADP
                                    g1/g2 (VIN level) --> sense_core: lcm (OTA, C_L, mirror) <-- VREF2
 bias (I_B = 1.2 nA) --> comp1, ring_osc, comp2, lcm                         decap (hv NMOS) on VOUT
 clk_arb --> boost_timer --> COMP2 tail (about 1 uA for 0.9 us a toggle), expired --> arbiter
 tap_a, VREF1, ring_fast --> guard --over--> arbiter (holds every toggle while V_OUT > 1.028 V)
```

## Ports of `saiflux`

| Port | Direction | Range | Note |
|---|---|---|---|
| VIN | supply | 2.9 to 3.3 V | hv domain and power stages |
| VOUT | output | 1.00 V +/- 40 mV | 1 to 100 uA and 200 pF outside the IP, also the lv domain's supply |
| VSS | ground | 0 V | one substrate ground |
| VREF1 | input | 0.4 V | gate load only |
| VREF2 | input | 0.3 V | gate load only |
| IBIAS | input | 1.2 nA into the IP | sets every bias |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit c0ef07c with an empty
HOME (ngspice 45 with the kit's models, Icarus Verilog 13 for the model and the logic, the
OpenROAD flow for the arbiter); it exited 0 after 5,366 s of `make test` on 8 cores, with
sense_core at SIGNOFF PASS and saiflux at SIGNOFF OPEN, every failure on the pending list. Only SIGNOFF PASS is signed
off. The sense core (COMP2 and the monitor) is simulated from its extracted layout (capacitance
only) in every bench, and every other block from its schematic. The model rows compare the
real-number model, fitted in the same bench from block runs at the corner, with the transistors.
Each figure names its bench of signoff/saiflux.toml. Rows that are not met are listed in
signoff/pending with their best figure. The datasheet is doc/datasheet.rst.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean V_OUT at 10 uA, VIN 3.0 V (efficiency) | 0.96 to 1.04 V (margin row 0.973 to 1.027 V) | 1.005 V | 1.008 V | 1.010 V |
| Efficiency at 10 uA, VIN 3.0 V (efficiency) | at least 50 % | 59.9 % | 63.0 % | 58.4 % |
| Efficiency at 100 uA, VIN 3.0 V (efficiency) | at least 50 % (65 % at tt, stretch) | 64.9 % | 66.4 % | 62.7 % |
| Lowest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at least 0.96 V (margin row 0.973 V) | 1.000 / 1.006 V | 1.002 / 1.009 V | 0.998 / 0.994 V |
| Highest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at most 1.04 V (margin row 1.027 V) | 1.007 / 1.020 V | 1.010 / 1.025 V | 1.011 / 1.013 V |
| Ripple at 100 uA, VIN 2.9 / 3.3 V (loadstep) | at most 150 mV (margin row 100 mV) | 45.5 / 50.4 mV | 42.7 / 53.5 mV | 36.8 / 149.6 mV |
| Lowest V_OUT after the step, project row (loadstep) | at least 0.88 V | 0.913 / 0.914 V | 0.910 / 0.902 V | 0.913 / 0.893 V |
| Toggles a COMP2 event at 1 uA, project row (loadstep) | at most 1.2 | 1.0 / 1.0 | 1.0 / 1.0 | 2.0 / 1.0 |
| Settling after the VIN ramp, 10 uA (startup) | at most 200 us (margin row 133 us) | 93.3 us | 98.2 us | 87.3 us |
| Highest V_OUT of the start-up, project row (startup) | at most 1.10 V | 1.094 V | 1.081 V | 1.152 V |
| No-load input current, VIN 3.0 V (noload) | at most 300 nA | 187.7 nA | | |
| Ring slow to fast, project row (ring_switch) | at most 0.3 us | 0.209 us | 0.102 us | 0.252 us |
| COMP2 offset sigma, 30 samples (comp2_offset) | at most 4 mV | 2.19 mV | | |
| I_ADP error, 10 kHz to 5 MHz (lcm) | within 15 % (margin row 10 %) | -0.1 to +1.3 % | -0.6 to +0.9 % | +0.4 to +1.9 % |
| Cycle-averaged I_ADP overshoot after a 10 mV V_REF2 step (lcm) | at most 20 % | 0.03 to 10.1 % | 0.0005 to 19.7 % | 0.07 to 7.1 % |
| I_ADP ripple within a cycle, project row (lcm) | at most 30 % | 0.3 to 12.0 % | 0.2 to 10.7 % | 0.4 to 13.9 % |
| Model less transistor efficiency at 10 uA, VIN 3.0 V (model) | within 3 points | +2.48 | +0.35 | +0.56 |
| Model efficiency at 1 uA, VIN 3.0 V (model) | at least 50 % (stretch) | 47.3 % | 50.2 % | 42.4 % |
| Fitted stage switch resistance, project row (stage_switch) | at most 1 kOhm | 950.7 Ohm | 971.5 Ohm | 988.5 Ohm |
| Failed checks of the logic bench (logic) | 0 | 0 | | |
| Failed checks of its heavy-step cases, project row (logic) | 0 | 0 | | |
| Unknown outputs after reset (logic) | 0 | 0 | | |
| Arbiter setup / hold slack, slow library corner, 5 % derate (logic_flow) | at least 0 ns | 4.282 / 0.359 ns | | |
| Arbiter setup / hold slack, fast library corner, 5 % derate (logic_flow) | at least 0 ns | 4.699 / 0.150 ns | | |
| Arbiter detailed-route violations (logic_flow) | 0 | 0 | | |

No run stopped. The corners are tt (3.0 V, 27 C), ss_cold (2.9 V, 0 C, passives wcs) and ff_hot
(3.3 V, 70 C, passives bcs). The logic rows sit at tt, since the logic bench and the flow bear
no analog corner. The load step's first light-load window starts 20 us after the bench's
hand-over from the ring. Three rows miss, all at ff_hot: the toggles row at 2.9 V, where COMP2
releases after the first hold-off; the ripple margin row at 3.3 V, where the loop relaxes after
the step (149.6 mV, which also meets the 150 mV specification row by 0.4 mV only); and the
start-up peak, where three ring edges reach the stages before COMP1's in-range edge, around the
arbiter and so around the guard. The two stretch rows (65 % at 100 uA and tt, the model's 50 % at
1 uA) miss as printed. The monitor's overshoot figure moves by several points with the bench's
time step (doc/design_notes.rst, Sense path), and the figures above are those of its `period/100`
step up to 1 MHz and `period/400` at 5 MHz. At ss_cold and 100 kHz it reads 19.7 %, 0.26 points
inside its limit (signoff/pending, lcm_stability_margin).

Efficiency is V_OUT times the load current over VIN times its current. The references and I_B
come from outside the IP and are not in it. The logic's own supply current is not in any
transistor run either, because d_cosim models the arbiter ideally. The flow's power report of the
routed arbiter (logic_flow bench of the same CI run, typical library scaled to 1.0 V, clk_ring
at 2.47 MHz and COMP2 and expired at 2.3 MHz, as at 100 uA) gives 7.55 uA, about 7.5 % of a
100 uA load. At the typical library it falls roughly with the toggle rate at lighter loads
(doc/design_notes.rst, Logic). The cells' leakage at fast and hot corners, which does not fall
with load, is not in this estimate. It is in none of the efficiency or no-load figures above.

The guard draws 360 to 790 nA from V_OUT while awake (guard block bench, schematic) and leakage
only while asleep. Its cost was not run apart from the monitor's change of the same run: the
no-load current reads 187.7 nA at tt against 190.3 nA before both, and the efficiency at 100 uA
and tt 64.9 % against 65.1 % (doc/design_notes.rst, Control margins).

## Tools

The project needs these tools on the machine. CI checks that they are there and fails otherwise.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator 5 | builds the arbiter for d_cosim |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the real-number model, the arbiter's reset test and logic bench (`make logic`), the model targets |
| Yosys with read_slang, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` | the arbiter's flow (`make flow`) |
| KLayout 0.30 with the kit's PCells | draws the sense core (`make layout`) |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | device models |
| Python 3 with NumPy and pytest | the benches' measurements and their tests |
| Matplotlib | the V_OUT plots of `make sim` and the other bench targets (not used in CI) |

## Use

`make sim` builds the arbiter, runs the efficiency bench at 10 and 100 uA at the typical corner
through `signoff sim` (about 3.5 minutes on two cores), prints its figures and plots V_OUT into
build/sim/efficiency_tt.png. `make loadstep`, `make startup` and `make noload` run the other
whole-converter benches the same way, each with its own plot. CORNER=ss_cold or ff_hot picks another
corner. `make test` is what CI runs: the measurement tests,
then `signoff run signoff/saiflux.toml` whole. `make model-curve` and `make model-loadstep` rerun the
real-number model from the parameters that the model bench fitted at tt, ss_cold and ff_hot
(running the bench at a corner whose record is missing from build/model_runs), and write
doc/model_curve.csv and .png and doc/model_loadstep.csv and .png. `make blocks` runs every block testbench in
benches/blocks at one corner (CORNER=tt by default) with tools/blocksim, and `make crossings` runs
them at the crossings of the specification's ranges. `make noise` runs the COMP2 noise estimate
(benches/blocks/rhigh_noise.sp and comp2_noise.sp) at tt, ss_cold and ff_hot. `tools/stepsweep RUNDIR SHIFT_US...` reruns a
finished `signoff sim` load step (its run folder, for example
build/signoff/saiflux.sim.loadstep/spec/loadstep/tt_vdd_3.3) with the step moved later by each
shift, to see the step at other instants of the light-load PFM period.

`make datasheet SIGNOFF_RUN=FOLDER RUN="..."` writes the datasheet's characteristics table
(doc/characteristics.rst, by tools/datasheet_table from the run's spec/values.csv) and its load-step
and start-up plots from a finished `signoff run` of signoff/saiflux.toml, and
`make model-curve MODEL_RUNS=FOLDER/spec/model` takes the model's parameters from the same run.
The datasheet itself is doc/datasheet.rst.

`make logic` runs the arbiter's reset test and its logic bench around the real-number model
(rtl/saiflux_model.sv, or the copy that LOGIC_MODEL names), and `make flow` takes the arbiter
through the OpenROAD flow into build/flow and prints its slacks, route violations and supply
current.

A clean machine needs only `bash .ci/run`, which installs the packages it uses and then runs
`make test`.

## Benches

The whole-converter benches (efficiency, loadstep, startup, noload) feed the references through
1 MOhm with 2 pF at each pin, and I_B from a source with 20 GOhm and 1 pF at its output, whose leak
is 2 % of I_B. The load is 200 pF of cap_cmim and a current source with 100 ns edges (start-up has
a 100 kOhm load instead, so that a dead output is not driven negative).

ngspice cannot find the operating point of the whole converter while the co-simulated arbiter's
bridges are in it, so benches/whole.py runs each bench in two passes. The first pass holds the
arbiter's outputs at their PFM values and writes its operating point, and the second runs the
real logic from that state. In the first pass the monitor's integrator has no clock, so a source
draws C_L's mean current at the bench's starting load from X and vn is tied for the operating
point only (benches/common/monitor_dc.spice), which leaves X at V_REF2 and the source at that
current. The start-up bench has no first pass and starts with every node at 0 V.

Means, ripple and efficiency are taken over whole PFM periods between rising COMP2 edges by
measure/pfm.py. The LCM figures come from measure/lcm.py, and the COMP2 offset from the deck's own
trip points on a slow up and down ramp.

### Model bench

The model bench (`model`, benches/model.py) is a command bench. signoff's kind models checks
neither that its blocks are transistors nor that its figures come from a simulation, so the
bench lists every block it simulates in `cell` (sense_core as its extracted netlist), builds
each deck of benches/model from $SIGNOFF_HEADER and $SIGNOFF_NETLIST with VIN set to 3.0 V,
fits the model's parameters from those transients, runs the model at 10 and 1 uA, and runs the
transistor efficiency bench at 10 uA itself, in the background. No figure is carried from
another run, and a failed simulation or fit ends the bench with a non-zero exit. In the CI run of
commit c0ef07c one run took 4.7 to 4.8 CPU minutes of block decks, 10.2 to 11.8 of transistor
efficiency and about 3 s of model, and 10.4 to 12 minutes of wall time. The model, its equations, its fits and its agreement at each
corner are described in doc/design_notes.rst (Real-number model).

The stage switch bench (`stage_switch`, benches/stage_switch.py) runs the model bench's power
deck alone at each corner and prints the same fit. The switch-resistance row reads it, so that
row and its planted fault take about half a minute of simulation and do not rerun the model
bench.

### Simulation cost

The CPU time of one run, from the CI run of commit c0ef07c on the slower machine of eight cores
(ngspice's own figure for the whole-converter benches, the bench's own figures for the model,
and the wall time of one run, with eight runs sharing eight cores, for the others, which print
no CPU figure):

| Bench | Runs | CPU minutes a run |
|---|---|---|
| efficiency | 6 | 8.3 to 10.1 at 10 uA, 13.1 to 15.3 at 100 uA |
| loadstep | 6 | 17.9 to 35.6 |
| startup | 3 | 10.5 at ff_hot, 12.5 at ss_cold, 11.9 at tt |
| noload | 1 | 8.1 |
| model | 3 | 14.9 to 16.5 (4.7 to 4.8 of block decks, 10.2 to 11.8 of transistor efficiency, about 3 s of model) |
| stage_switch | 3 | about 0.5 |
| logic | 1 | under 2 (Icarus) |
| logic_flow | 1 | 3.1 (wall time) |
| ring_switch | 3 | about 1 |
| comp2_offset | 30 | under 0.2 (200 ns step) |
| lcm | 12 | 7.8 to 10.6 up to 1 MHz (1,400 clock cycles at `period/100`), 39 to 42 at 5 MHz (3,100 cycles at `period/400`) |

The converter's spec check took 5,206 s of wall time and its planted faults 93 s, and the runs
add up to about 545 CPU minutes (lcm 205, loadstep 157, efficiency 72, model about 47, start-up
35, noload 8, the rest about 20). The partial CI run of commit f6b5504 held about 860 on the same
machine, and on CI's two cores it did not finish within 120 minutes: its spec check ended and its
planted faults had not. Since then the offset deck steps at 200 ns (about 70 CPU minutes), the
stage-switch row and its planted fault read the power deck alone (about 50), the monitor runs
step at `period/100` up to 1 MHz and start from the corner's C_L (about 165), and the start-up
runs to 200 us (about 20). How long the run takes on two cores was not measured here. `.ci/run`
is still over the 30 minutes that CI aims at (signoff/pending, ci_time). Looser simulator
tolerances in the whole-converter decks stopped runs with a time step too small and were not
kept (doc/design_notes.rst, Appendix: simulation cost trials).

## Notes for integration

- The flying capacitors take 400,000 um2 of MIM in 72 cap_cmim units of 8.33 pF. That is over the
  kit's recommended total of 174,800 um2 a chip (MIM.gR). Each unit respects the 5,625 um2 device
  limit of MIM.g.
- Junction areas come from the kit's own MOS subcircuits, which compute as, ad, ps and pd from
  w and ng when they are left at 0, as every schematic here leaves them. Wire loads are explicit
  capacitors in each block and in the top cell, except in the sense core, whose wiring comes from
  its extraction.
- The cap_cmim model has no bottom-plate capacitance, so every unit carries an explicit 0.57 %
  capacitor to VSS on its quieter plate.
- With COMP2 stuck high, the guard holds V_OUT near its 1.028 V trip: one toggle after the guard
  opens lifts V_OUT by up to about 57 mV at 3.3 V. The logic bench's model reads window means of
  1.051 to 1.052 V and a highest V_OUT of 1.076 V at 10 uA and 3.3 V (comp2_stuck_high). Before
  COMP1 reports V_OUT in range, clock_select passes the ring to the stages around the arbiter, so
  the guard cannot hold those edges.
- The sense core is 409.1 by 232.2 um (95,012 um2 by signoff's figure). Its layout is built by
  `make layout` into build/gds/sense_core.gds and is not committed. `make layout-plot` renders
  doc/sense_core_layout.png. signoff/sense_core.toml runs its DRC, LVS and one row on the
  extracted cell alone (COMP2's offset sigma).
- Design notes are in doc/design_notes.rst and the review table in doc/design_review.rst.
