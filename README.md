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
GRAD by about 210 mV at typical.

## Results

RESULTS_TABLE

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
