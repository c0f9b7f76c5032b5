# bobgrad

bobgrad is a feature-detector pixel cell for SKY130 at 1.8 V. Each pixel turns
light into a log voltage, takes the horizontal and vertical differences of its
four neighbours on one shared difference circuit, holds both gradients on
sample-and-holds, and raises a salient bit when both gradient magnitudes exceed
a threshold (the Orthogonal Gradient Detector of "A Compact System for
Self-Motion Estimation", section 2.4). It is meant for the image sensor of a
head-worn navigation aid, so the corner decision is made in the pixel and the
raw frame never has to leave the die.

```
 IPH --> PD --> [photoreceptor] --> PR (to the four neighbours)
 PR_LEFT, PR_RIGHT --> [difference: pair H] --+
 PR_UP, PR_DOWN    --> [difference: pair V] --+--> INT (1 pF MIM, reset to VMID)
                                                   |               |
                                        [sample_hold H]   [sample_hold V]
                                                   |               |
                                                GRAD_H          GRAD_V
                                                   +-> [saliency] <-+  VMID, VTH, STROBE, CLEAR
                                                           |
                                                          SAL
 IREF --> [bias] --> NBIAS, PBIAS, PBIAS_PR
 AXIS, INTEGRATE, RESET, SAMPLE_H, SAMPLE_V, STROBE, CLEAR --> [drivers] --> both phases
 CLK, SHUTTER, RST_N --> bobgrad_sequencer (array periphery, SystemVerilog)
```

The difference circuit and both sample-and-holds form the core, which is
drawn in Magic (`layout/core.tcl`, described in `doc/layout.rst`). Every other
block is an xschem leaf, and the saliency block places one comparator leaf four
times.

The held gradient follows the tanh law of a weak-inversion pair,
GRAD = VMID + V_0 + (I_tail T_int / C_int) tanh(kappa dPR / 2 U_T), with
T_int exactly four periods of the 1 MHz clock. A 4:1 photocurrent ratio moves
GRAD by about 195 mV at typical, and the threshold VTH is set to VMID plus 20 mV
times the gain G that the same run measures. The first frame after power-up
starts with every hold node at VSS and is not valid; the array discards it.

## Results

The figures below come from the clean-clone CI run of commit b30ffc9:
`signoff run signoff/core.toml` and `signoff run signoff/bobgrad.toml` both
ended SIGNOFF PASS, every row met and every planted fault caught, and make test
took 680 s on 8 cores and 69.0 CPU minutes. In every bench that holds the core, the core is its netlist extracted from the
Magic layout (capacitance only); the photoreceptor, bias, drivers and saliency
leaves are their schematic netlists. `signoff` prints "met on the schematic"
for these rows because some leaves are still schematics. The mismatch rows use
30 fixed seeds at typical.

| row | limit | tt, 1.80 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|---|
| wrong salient bits, 100 pA / 1 nA / 2.5 nA | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| wrong decisions 3 mV either side of the threshold (project row) | 0 | 0 | 0 | 0 |
| held shift under 20 mV ripple, referred | 1 mV | 0.397 mV | 0.235 mV | 0.322 mV |
| held shift under 100 mV ripple (stretch) | 1 mV | 0.724 mV | 0.590 mV | 0.682 mV |
| gradient offset sigma before trim, H / V | 4 mV | 2.94 / 3.78 mV | | |
| gradient offset sigma after trim, H / V (stretch) | 1 mV | 0.34 / 0.41 mV | | |
| settling after a fall to 100 pA | 500 us | 22.4 us | 23.1 us | 21.2 us |
| droop over 1 ms at 70 C, held from 0.7 to 1.6 V | 2 mV | 0.52 mV | 0.36 mV | 0.66 mV |
| cell supply current with its reference, 1 nA, 1 kHz frames | 2.2 uA | 1.350 uA | | |
| photoreceptor phase margin, 100 pA / 10 nA | 45 deg | 89.6 / 60.9 deg | 89.8 / 62.1 deg | 89.2 / 60.0 deg |
| sample-and-hold phase margin | 45 deg | 73.5 deg | 75.4 deg | 71.6 deg |
| model agreement on GRAD - VMID (model bench) | 1 | 0.30 | 0.26 | 0.49 |
| the same after a long idle, in the array's switching load (project row) | 1 | 0.45 | 0.46 | 0.88 |
| sequencer bench and reset test failures | 0 | 0 | | |
| flow violations; worst setup / hold slack at slow and fast, 5 % derate | 0; 0 ns | 0; 9.27 / 0.113 ns | | |

The offset rows are one draw of 30 samples; over 90, with two more draws by
`signoff sim --seed`, the sigma before trim is 3.10 / 3.74 mV (H / V), and one
draw reached 3.98 mV on V, 0.02 mV under the limit (`doc/error_budget.rst`).

The planted faults of the same run: the photoreceptor amplifier ten times too
wide (receptor phase margin 30.6 degrees at ff and 10 nA), the integration one
cycle short in the sequencer (96 failed checks), and one side of C_int typed a
tenth of its size in the core's layout script (model agreement 8.1 to 17.1,
every corner). The drawn core alone (`signoff/core.toml`): no DRC violation in
Magic's full rules or the kit's KLayout deck (antenna and density rules not
run), LVS match of 92 devices and 34 ports, 2667 um2 (46.6 by 57.2 um),
640.4 fF of extracted wiring, droop 0.52 / 0.36 / 0.66 mV (tt / ss / ff,
limit 2 mV), and the planted layout fault caught by LVS.

Other figures of the same run (extracted core):

| figure | tt | ss | ff |
|---|---|---|---|
| gain G at 1 nA, from a 1.12:1 step (frame bench) | 4.39 | 4.32 | 4.23 |
| GRAD at 4:1, bright right / bright left, 1 nA | 1.296 / 0.903 V | 1.277 / 0.923 V | 1.325 / 0.885 V |
| zero-gradient offset V_0 at GRAD, 1 nA (referred) | -0.94 mV (-0.21) | -0.62 mV (-0.14) | -0.26 mV (-0.06) |
| smallest margin of the decisions 3 mV from the threshold, referred | 1.96 mV | 1.98 mV | 2.13 mV |
| PD at 1 nA | 0.45 V | 0.49 V | 0.39 V |
| hold pedestal at GRAD at the highest level (hold bench, 70 C) | 2.10 mV | 1.80 mV | 4.77 mV |
| VDD to GRAD at 1 MHz, sampling / holding | -30.5 / -37.4 dB | -31.4 / -37.7 dB | -29.5 / -36.7 dB |
| comparator delay from STROBE to SAL, saliency bench | 108 ns | 163 ns | 82 ns |

The model (`doc/model.rst`) takes its figures from block runs on the extracted
core at each corner and is held to the whole cell with its photoreceptors at
200 pA, 1 nA and 5 nA and to frames after a long idle; the datasheet (`doc/datasheet.rst`) gathers the cell's
pins, timing, results and curves, and the decision error budget
(`doc/error_budget.rst`) leaves at least 5.7 mV of the 20 mV threshold at every
locked corner (5.1 mV with the pedestal taken at the top of the hold bench's
range). The sequencer bench (`doc/sequencer.rst`) and the flow
(`doc/flow.rst`) have their own records.

Longer runs outside CI are recorded in `doc/`: each block's shortest bench at
sixteen crossings of the ranges (`doc/crossed_corners.rst`; after the own
tails the saliency and frame benches at all sixteen: every saliency decision
right, and at three crossings one frame-bench decision each outside its fine
steps with every bit right, listed in `signoff/pending` as
crossed_decisions), the frame bench
over 30 mismatch seeds (`doc/sweeps.rst`, no wrong bit), the comparator offset
over 30 seeds (`doc/comparator_offset.rst`, 1.04 to 1.31 mV referred, above
the 1 mV that the planned budget gives it), the noise estimate from `.noise`
(`doc/noise.rst`, 0.50 to 0.74 mV sigma referred at 1 nA and 0.92 mV at ff and
100 pA), and the offset split by device (`doc/error_budget.rst`). The frame
mismatch and comparator offset sweeps ran before the park switch and the tail
gate switch left the difference circuit, before the bias leaf's PBIAS
capacitor grew and before the drain switches and the own tails, and were not
run again.
Items not built or not met are listed in `signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command of this design environment,
which runs the benches at the corners of the locked limits and judges every
row. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
`signoff/pending` has rows the verdict is SIGNOFF OPEN.

It also needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng`), xschem, Icarus Verilog with SystemVerilog (`-g2012`) for the
sequencer and the real-number model, Magic, Netgen and KLayout (which `signoff`
runs for the drawn core), OpenROAD and Yosys with its built-in slang front end
and the stock OpenROAD flow scripts under `$FLOW_HOME` (the `flow` bench),
`tclsh` with tcltest, GNU make and the sky130A kit under `$PDK_ROOT`. `make
picture` also needs a Python with the klayout module (`$PYTHON_EXE`), and `make
model-records` a Python 3 with matplotlib for the datasheet curves. `.ci/run`
installs the Debian packages among these and stops with a message when one of
the others is missing; it does not make the curves.

## Commands

Run the frame bench at typical and print the salient decisions:

    make sim BENCH=frame CORNER=tt_1v80_27C

Run the tests (sign-off of every configuration, the check of the committed
model figures against the ones the sign-off run just made, the open items, then
the tests of the scripts):

    make test

`.ci/run` prints the wall and CPU time of `make test`, which must stay within
200 CPU minutes so that a machine with 2 cores finishes inside the two hours
that CI allows. `make bench-cost` gives each bench's CPU time over the runs that
its rows need, and `doc/ci_cost.rst` keeps the table; a new bench is costed
there before it is added.

`make sim` takes any bench of `signoff/bobgrad.toml` and any corner of the
limits file or any crossing of the ranges (`fs_1v62_70C`, `ss_1v62_0C_rclow`),
plus overrides such as `make sim BENCH=frame CORNER=ss_1v62_0C
ARGS="iph=1e-10"`, or `ARGS="seed=7"` for one draw of the kit's mismatch. It
simulates the schematic netlists with the core's estimated wire loads; `signoff
sim signoff/bobgrad.toml BENCH --corner NAME` simulates the extracted core.
`make unit` runs the script tests alone. `make sequencer` runs the
sequencer's self-checking bench and its reset test in Icarus
(`doc/sequencer.rst`). `make layout` draws the core into
`build/layout`, and `make picture` renders `doc/core_layout.png` from it.

Longer sweeps stay out of CI, and their results are recorded:

| target | what it runs | record |
|---|---|---|
| `make crossed-corners` | each block's shortest bench at sixteen crossings of the ranges | `doc/crossed_corners.rst` |
| `make frame-mismatch` | the frame bench over 30 mismatch seeds at typical | `doc/sweeps.rst` |
| `make comparator-offset` | the edges of the four comparators over 30 mismatch seeds | `doc/comparator_offset.rst` |
| `make noise` | the noise estimate from `.noise` at the three corners | `doc/noise.rst` |
| `make offset-split` | the threshold sensitivity of every matched device, for the error budget | `doc/error_budget.rst` |
| `make model-records` | the model bench at the three corners, the model over 36 phases of a supply sine, the datasheet curves and the model figures that the sequencer bench reads | `doc/model.rst`, `doc/datasheet.rst` |
| `make bench-cost` | every bench of `signoff/bobgrad.toml` over all the runs that its rows need, with its CPU time | `doc/ci_cost.rst` |

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols: photoreceptor, bias, difference, sample_hold, comparator, saliency, drivers |
| `spice/` | the cell and the core above the leaves, and the core's estimated wire loads for schematic runs |
| `layout/` | the Magic script that draws the core, and the script that renders its picture |
| `rtl/` | the frame sequencer, and in `rtl/tb/` its self-checking bench and reset test for Icarus |
| `model/` | the real-number SystemVerilog model of the pixel, its benches in `model/bench/`, and the figures at typical in `model/parameters/` |
| `flow/` | the sequencer's settings and constraints for the OpenROAD flow, and the timing and check scripts run on its result (`make flow`, `doc/flow.rst`) |
| `benches/` | ngspice testbenches, the fixtures that place the cell among four neighbours with the sequencer or with its frame table, and the frame table |
| `scripts/` | Tcl run, sweep and measurement scripts |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | tcltest tests of the scripts, their own cases, and the planted faults |
| `doc/` | the datasheet, the model, the error budget, the design review table, the layout, the sequencer and its flow, the noise estimate, the sweeps, the cost of CI, and notes on each design failure |
