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

The held gradient follows the tanh law of a weak-inversion pair,
GRAD = VMID + V_0 + (I_tail T_int / C_int) tanh(kappa dPR / 2 U_T), with
T_int exactly four periods of the 1 MHz clock. A 4:1 photocurrent ratio moves
GRAD by about 210 mV at typical, and the threshold VTH is set to VMID plus 20 mV
times the gain G that the same run measures.

## Results

All figures below come from one `signoff run signoff/bobgrad.toml` of commit
1aba18d in a clean clone (`.ci/run`, 44 minutes on 8 cores), on the schematic
netlists. The mismatch rows use 30 fixed seeds at typical.

| row | limit | tt, 1.80 V, 27 C | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C |
|---|---|---|---|---|
| wrong salient bits, 100 pA / 1 nA / 2.5 nA | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| held shift under 20 mV ripple, referred | 1 mV | 0.35 mV | 0.31 mV | 0.40 mV |
| held shift under 100 mV ripple (stretch) | 1 mV | 1.12 mV | 1.02 mV | 1.27 mV |
| gradient offset sigma before trim, H / V | 4 mV | 2.80 / 2.48 mV | | |
| gradient offset sigma after trim, H / V (stretch) | 1 mV | 0.36 / 0.35 mV | | |
| settling after a fall to 100 pA | 500 us | 22.4 us | 23.1 us | 21.1 us |
| droop over 1 ms at 70 C | 2 mV | 0.15 mV | 0.13 mV | 0.17 mV |
| cell supply current, 1 nA, 1 kHz frames | 2.2 uA | 1.07 uA | | |
| photoreceptor phase margin, 100 pA / 10 nA | 45 deg | 89.6 / 60.9 deg | 89.8 / 62.1 deg | 89.2 / 60.0 deg |
| sample-and-hold phase margin | 45 deg | 48.2 deg | 50.7 deg | 45.5 deg |
| model agreement | 1 | not built | | |
| sequencer bench failures, flow violations and slack | 0 | not built | | |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| gain G at 1 nA, from a 1.12:1 step | 4.76 | 4.81 | 4.57 |
| GRAD at 4:1 on the bright-right side, 1 nA | 1.310 V | 1.282 V | 1.339 V |
| zero-gradient offset V_0 at GRAD, 1 nA | +1.7 mV | -9.4 mV | +11.2 mV |
| PR at 100 pA / 10 nA (receptor_loop bench) | 0.80 / 0.96 V | 0.91 / 1.06 V | 0.64 / 0.83 V |
| PD at 1 nA | 0.45 V | 0.49 V | 0.39 V |
| integration time, RESET fall to INTEGRATE fall | 4.00 us | 4.00 us | 4.00 us |
| hold pedestal at GRAD (hold bench, 70 C) | 2.7 mV | 0.9 mV | 3.5 mV |
| VDD to GRAD at 1 MHz, sampling / holding | -31.0 / -37.6 dB | -32.1 / -38.3 dB | -29.9 / -36.9 dB |

Every figure above comes from the schematic netlists (xschem leaves with kit
junction areas, hand-written `spice/bobgrad_cell.spice` and `spice/core.spice`
with estimated wire loads). Nothing is laid out yet, and no figure comes from a
model or from an extracted layout. Items not built or not met are listed in
`signoff/pending`, which CI prints.

## Tools

The project needs `signoff`, the sign-off command of this design environment,
which runs the benches at the corners of the locked limits and judges every
row. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
`signoff/pending` has rows the verdict is SIGNOFF OPEN.

It also needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng`), xschem, Icarus Verilog, `tclsh` with tcltest, GNU make and the
sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages among
these and stops with a message when one of the others is missing.

## Commands

Run the frame bench at typical and print the salient decisions:

    make sim BENCH=frame CORNER=tt_1v80_27C

Run the tests (sign-off of every row, the open items, then the tests of the
measurement scripts):

    make test

`make sim` takes any bench of `signoff/bobgrad.toml` and any corner of the
limits file, plus overrides such as `make sim BENCH=frame CORNER=ss_1v62_0C
ARGS="iph=1e-10"`. `make unit` runs the script tests alone.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols: photoreceptor, bias, difference, sample_hold, saliency, drivers |
| `spice/` | the cell and the core above the leaves, with estimated wire loads |
| `rtl/` | the frame sequencer |
| `benches/` | ngspice testbenches and the fixture that places the cell among four neighbours |
| `scripts/` | Tcl run and measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest tests of the scripts |
| `doc/` | the design review table and notes on each design failure |
