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
whose gain a cycle does not depend on the clock rate. The sense core (COMP2 and the monitor) is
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit e806054 with an empty
HOME (ngspice 45 with the kit's models). The sense core (COMP2 and the monitor) is simulated from
its extracted layout (capacitance only) in every bench, and every other block from its schematic.
No figure here comes from the model, whose bench is not in that CI run (doc/design_notes.rst,
Real-number model). Each figure names its bench of
signoff/saiflux.toml. Rows that are not met are listed in signoff/pending with their best figure.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean V_OUT at 10 uA, VIN 3.0 V (efficiency) | 0.96 to 1.04 V | 1.007 V | 1.010 V | 1.001 V |
| Efficiency at 10 uA, VIN 3.0 V (efficiency) | at least 50 % | 59.0 % | 61.3 % | 55.2 % |
| Efficiency at 100 uA, VIN 3.0 V (efficiency) | at least 50 % (65 % at tt, stretch) | 63.6 % | 65.4 % | 61.4 % |
| Lowest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at least 0.96 V | 1.001 / 1.006 V | 1.002 / 1.010 V | 0.999 / 0.993 V |
| Highest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at most 1.04 V | 1.007 / 1.020 V | 1.011 / 1.025 V | 1.012 / 1.013 V |
| Ripple at 100 uA, VIN 2.9 / 3.3 V (loadstep) | at most 150 mV | 51.5 / 50.0 mV | 38.3 / 53.1 mV | 35.0 / 139.0 mV |
| Lowest V_OUT after the step, project row (loadstep) | at least 0.88 V | 0.928 / 0.922 V | 0.926 / 0.916 V | 0.919 / 0.905 V |
| Toggles a COMP2 event at 1 uA, project row (loadstep) | at most 1.2 | 1.0 / 1.0 | 1.0 / 1.0 | 2.0 / 1.0 |
| Settling after the VIN ramp, 10 uA (startup) | at most 200 us | 107.9 us | 118.5 us | 100.4 us |
| No-load input current, VIN 3.0 V (noload) | at most 300 nA | 194.3 nA | | |
| Ring slow to fast, project row (ring_switch) | at most 0.3 us | 0.209 us | 0.102 us | 0.252 us |
| COMP2 offset sigma, 30 samples (comp2_offset) | at most 4 mV | 2.27 mV | | |
| I_ADP error, 10 kHz to 5 MHz (lcm) | within 15 % | -4.6 to +5.3 % | -11.9 to +2.5 % | -1.0 to +14.1 % |
| Cycle-averaged I_ADP overshoot after a 10 mV V_REF2 step (lcm) | at most 20 % | 0.08 to 8.2 % | 0.08 to 15.7 % | 0.09 to 8.0 % |
| I_ADP ripple within a cycle, project row (lcm) | at most 30 % | 0.3 to 12.3 % | 0.2 to 10.9 % | 0.4 to 14.2 % |

No run stopped. The corners are tt (3.0 V, 27 C), ss_cold (2.9 V, 0 C, passives wcs) and ff_hot
(3.3 V, 70 C, passives bcs). The load step's first light-load window starts 20 us after the
bench's hand-over from the ring. The toggles row misses at ff_hot and 2.9 V, where COMP2 releases
after the first hold-off (signoff/pending). The monitor's overshoot figure moves by several points
with the bench's time step (doc/design_notes.rst, Sense path), and the figures above are those of
its `period/400` step.

Efficiency is V_OUT times the load current over VIN times its current. The references and I_B
come from outside the IP and are not in it. The logic's own supply current is not in any
transistor run either, because d_cosim models the arbiter ideally. The flow's power report of the
routed arbiter (`signoff sim signoff/saiflux.toml logic_flow`, typical library scaled to 1.0 V,
clocked as at 100 uA) gives 5.2 uA, about 5 % of a 100 uA load, falling roughly with the toggle
rate at lighter loads (doc/design_notes.rst, Logic).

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
another run, and a failed simulation or fit ends the bench with a non-zero exit. One run takes
about 2 CPU minutes of block decks, 4 to 5 of transistor efficiency and about a second of model,
and 4 to 5.5 minutes of wall time. The model, its equations, its fits and its agreement at each
corner are described in doc/design_notes.rst (Real-number model).

### Simulation cost

The whole-converter benches take 570 to 1,140 ngspice time points a stage toggle (efficiency 690 to
1,140, load step 740 to 920, start-up 570 to 580) and 2,230 at no load, where the slow ring's edges
dominate. The load step runs 65 to 166 toggles, the start-up 407 to 459. The CPU time of one run,
from the same CI run (ngspice's own figure for the whole-converter benches, wall time of one run
for the others, with eight runs sharing the machine's eight cores):

| Bench | Runs | CPU minutes a run |
|---|---|---|
| efficiency | 6 | 3.4 to 5.7 |
| loadstep | 6 | 6.4 to 13.3 |
| startup | 3 | 27.3 at ff_hot, 26.1 at ss_cold, 29.4 at tt |
| noload | 1 | 3.0 |
| ring_switch | 3 | under 1 |
| comp2_offset | 30 | about 1 |
| lcm | 12 | 9 to 10 (1,500 clock cycles a run), 14 to 17 at 5 MHz (2,700 cycles) |

The whole `.ci/run` took about 59 minutes of wall time on 8 cores (3,447 s for `make test`), with
no other simulation on the machine, still over the 30 minutes that CI aims at. The runs above add
up to about 330 CPU minutes, so eight cores need at least 42 minutes for them. The start-ups
(83 CPU minutes together) and the twelve monitor runs (about 130) are the bulk, and the last
monitor run, at 5 MHz and ff_hot, began 36 minutes into the converter's sign-off and ended it
17 minutes later. A monitor bench at `period/200` took about 35 % less CPU, but was not kept
(doc/design_notes.rst, Sense path).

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
- With COMP2 stuck high, the retrigger pumps V_OUT towards 0.4 VIN.
- The sense core is 409.1 by 231.2 um (94,603 um2 by signoff's figure). Its layout is built by
  `make layout` into build/gds/sense_core.gds and is not committed. `make layout-plot` renders
  doc/sense_core_layout.png. signoff/sense_core.toml runs its DRC, LVS and one row on the
  extracted cell alone (COMP2's offset sigma).
- Design notes are in doc/design_notes.rst and the review table in doc/design_review.rst.
