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

Every figure below comes from a transistor-level schematic simulation in ngspice 45 with the
kit's models; no layout is drawn or extracted yet, and no figure comes from the model. The run
names the bench of signoff/saiflux.toml and its corner. Rows that are not met are listed in
signoff/pending with their best figure.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Mean V_OUT at 10 uA, VIN 3.0 V (efficiency) | 0.96 to 1.04 V | 1.018 V | 1.023 V | 1.012 V |
| Efficiency at 10 uA, VIN 3.0 V (efficiency) | at least 50 % | 64.6 % | 66.3 % | 62.3 % |
| Efficiency at 100 uA, VIN 3.0 V (efficiency) | at least 50 % (65 % at tt, stretch) | 66.6 % | 67.9 % | 64.4 % |
| Mean V_OUT at 100 uA, VIN 3.0 V (efficiency) | | 1.005 V | 1.006 V | 1.001 V |
| Lowest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at least 0.96 V | 0.947 V / no value | 0.927 / 1.040 V | no value |
| Highest window mean, load step, VIN 2.9 / 3.3 V (loadstep) | at most 1.04 V | 1.010 V / no value | 1.023 / 1.050 V | no value |
| Ripple at 100 uA, VIN 2.9 / 3.3 V (loadstep) | at most 150 mV | 309 mV / no value | 319 / 296 mV | no value |
| Settling after the VIN ramp, 10 uA (startup) | at most 200 us | 155.8 us | no value | no value |
| No-load input current, VIN 3.0 V (noload) | at most 300 nA | 118 nA | not run | not run |
| COMP2 offset sigma, 30 samples (comp2_offset) | at most 4 mV | 2.19 mV | not run | not run |
| I_ADP error, 10 kHz to 5 MHz (lcm) | within 15 % | -3.4 to -0.3 % | -10.7 to -0.5 % | -1.9 to +0.2 % |
| Cycle-averaged I_ADP overshoot after a 10 mV V_REF2 step (lcm) | at most 20 % | 261 to 2,287 % | 144 to 2,452 % | 241 to 1,675 % |
| I_ADP ripple within a cycle, project row (lcm) | at most 30 % | 4 to 74 % | 4 to 72 % | 5 to 76 % |

The figures come from one run of `.ci/run` (which ends in `signoff run signoff/saiflux.toml`) on a
clean clone of commit 88570e2, with an empty HOME. Later commits change no circuit or deck. They
take out the retry of benches/whole.py noted after the table, and simplify the no-load window of
measure/pfm.py, which gives the same 118.057 nA from that run's waveform. The run covers the
three corners of the locked limits (tt: 3.0 V, 27 C;
ss_cold: 2.9 V, 0 C, passives wcs; ff_hot: 3.3 V, 70 C, passives bcs). The no-load and offset
rows are set at the typical corner alone. The real-number model, the logic bench and the logic
flow are not built, so their rows have no figure.

"No value" marks a run that gave no figure. ngspice stopped with "Timestep too small" in the load
step at tt and 3.3 V (156 us), at ff_hot and 3.3 V (297 us) and in the start-up at ss_cold
(258 us) and ff_hot (138 us). The load step at ff_hot and 2.9 V ran past its bench's 50 minutes.
A repeat of the tt and 3.3 V load step with a 70 ns maximum step ran through and gave 1.021 V,
1.068 V and 288 mV. It came from an earlier version of benches/whole.py that retried such runs,
and signoff counts it as no value. That retry was taken out afterwards, since it gave no figure
that signoff accepts and only added CI time.

Efficiency is V_OUT times the load current over VIN times its current. The references and I_B
come from outside the IP and are not in it. The logic's own supply current is not in any
transistor run either, because d_cosim models the arbiter ideally. Its estimate from the flow's
power report is not available yet, since the logic flow is not built.

## Tools

The project needs these tools on the machine. CI checks that they are there and fails otherwise.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator 5 | builds the arbiter for d_cosim |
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
then `signoff run signoff/saiflux.toml` whole. `make blocks` runs every block testbench in
benches/blocks at one corner (CORNER=tt by default) with tools/blocksim, and `make crossings` runs
them at the crossings of the specification's ranges.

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

### Simulation cost

The whole-converter benches take 520 to 880 ngspice time points a stage toggle (efficiency at
100 uA about 670, at 10 uA about 850, load step about 530), 325 in the start-up at tt, where the
ring clocks the stages, and 2,850 at no load, where the slow ring's edges dominate. The plan assumed about 300. The CPU time of one run, from the same CI run:

| Bench | Runs | CPU minutes a run |
|---|---|---|
| efficiency | 6 | 2.3 to 4.8 |
| loadstep | 6 | 17.6 to 26 |
| startup | 3 | 40 at tt; the other two stopped after about 25 |
| noload | 1 | 2.1 |
| comp2_offset | 30 | under 1 |
| lcm | 12 | under 2 |

The whole `.ci/run` took 58.7 minutes of wall time and 261 CPU minutes on 8 cores, over the
30 minutes that CI aims at. The start-up and load-step runs set that time. The run included the
retries described above.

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
- The sense core is 409 by 235 um (96,321 um2 by signoff's LVS figure). Its layout is built by
  `make layout` into build/gds/sense_core.gds and is not committed. `make layout-plot` renders
  doc/sense_core_layout.png. signoff/sense_core.toml runs its DRC, LVS and one row on the
  extracted cell alone (COMP2's offset sigma).
- Design notes are in doc/design_notes.rst and the review table in doc/design_review.rst.
