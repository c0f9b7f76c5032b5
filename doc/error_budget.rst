Decision error budget
=====================

The salient bit is set when both held gradients lie outside the window
VMID plus or minus VTH - VMID, where VTH - VMID is 20 mV times the
small-signal gain G. We refer every error to the photoreceptor (PR)
difference through G, as the threshold itself is referred, and compare it with
the room that the 4:1 patterns leave.

The decision can go wrong in two ways:

- Set side. A 4:1 photocurrent ratio on both axes must set the bit. It fails
  when an error pulls the weaker axis back inside the window, so the margin is
  the smaller of the two axes' 4:1 signals minus the threshold.
- Clear side. A 4:1 ratio on one axis alone must leave the bit low. The other
  axis sits at 1:1, and the bit is wrongly set when the offset of that axis
  reaches the threshold, so the margin is the threshold minus that offset.

The same sources act on both sides. The random ones are the mismatch of the
photoreceptors, the difference circuit and the sample-and-hold, the offset of
the comparator edge, and noise. We take them at three sigma, as one root sum of
squares. The systematic ones are the integrator's zero-gradient offset V_0, the
hold pedestal, the trip points of the window edges with nominal devices, and
the supply ripple, and we add their magnitudes linearly to the random part.

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Figure
     - Run
     - Netlist
   * - Mismatch split by device, all corners
     - ``make offset-split`` on the working tree of commit 6e000c0 (below)
     - schematic leaves with the core's estimated wire loads
   * - Gradient offset sigma before trim, 2.94 (H) and 3.78 (V) mV
     - offset bench, 30 seeds at tt, CI run of commit b30ffc9 ("bobgrad", Results);
       two more draws of 30 by ``signoff sim --seed``
     - extracted core, schematic photoreceptors, bias and drivers
   * - Comparator offset sigma, 1.04 to 1.31 mV at G = 4.662
     - ``make comparator-offset``, 30 seeds at tt ("Comparator offset", Results), not run again
     - schematic, before the park switch was removed
   * - G, V_0, hold pedestal, window edges, PR difference and held gradient at 4:1
     - model bench, CI run of commit b30ffc9, each corner
     - extracted core, schematic photoreceptors, bias, drivers and saliency
   * - Hold pedestal at 70 C at the highest held level, for comparison
     - hold bench, CI run of commit b30ffc9 ("bobgrad", Results)
     - extracted core
   * - Held shift under 20 mV ripple, referred
     - ripple bench, CI run of commit b30ffc9 ("bobgrad", Results)
     - extracted core
   * - Noise, photoreceptors at 100 pA
     - ``make noise`` on commit c9bf5f5 ("Noise estimate", Results), not run again
     - schematic, an estimate from ``.noise``

The model bench gave G = 4.376, 4.345 and 4.233 at tt, ss and ff from its law
fit, and every figure at GRAD below is divided by the G of its own corner.

The comparator-offset run and the noise estimate were not run again after the
tail change of commit 96c3477 and the bench repairs that followed, so the
budget quotes them from their own records. Every other figure comes from runs
on the current circuit.

Offset split by device
----------------------

The offset bench measures the whole mismatch of the held gradient at once. To
see which devices set it, ``make offset-split`` (``tclsh
scripts/offset_split.tcl -jobs 2``) puts a voltage source in series with the
gate of one matched device at a time and measures how far the decision moves.
The shift stands for a threshold shift of that device alone. Each slope is
multiplied by the device's Pelgrom sigma, AVT / sqrt(W L), with AVT of 3.4,
5.9, 5.5 and 10.9 mV um for nfet_01v8, pfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt. W is the total width over the fingers, since the fingers of one
instance share one draw, and no matched device uses m. The decks are
``benches/offset_split_dc.sp`` and ``benches/offset_split_edge.sp``, and the
arithmetic is tested in ``tests/offset_split.test``.

- Photoreceptor. An operating point of one receptor with the load of four
  pairs at 100 pA, 1 nA and 5 nA, with plus and minus 2 mV at the gate. The
  slope is the shift of PR itself, which is already the PR difference. Two
  receptors form each axis, so their sum is sqrt(2) times one receptor.
- Difference circuit. An operating point of the core in the integrating phase
  with the trim at code 00000, INT held at VMID by a source and the pair inputs
  at the level of a 1 nA receptor. The offset shows as the current into INT,
  and it is divided by the current that the same shift gives on the pair's own
  input device. The pair therefore reads exactly 1, and the others are
  referred by the transconductance of the same run.
- Sample-and-hold. The same operating point with the loop sampling. The shift
  of GRAD is divided by G.
- Comparator. The trip point of the upper H edge, found by eight halvings of
  plus and minus 6 mV at GRAD (0.047 mV resolution), nominal and with 4 mV at
  one gate, divided by G. The saliency block runs one decision per transient,
  with 0.5 ns breakpoints over 60 ns from 15 ns before FIRE. A nominal
  decision at the start of each deck places them, and each run checks that
  FIRE fell inside them.

The script composes its decks through ``project::compose`` in
``scripts/project.tcl``, as ``scripts/run_bench.tcl`` composes the benches,
with the shifted leaves in place of their xschem netlists. G is the mean of
the two axes of the offset bench, which the script runs first at each corner
through ``scripts/run_bench.tcl`` on the same schematic netlists. Its output
stays in ``gain.txt`` in the corner's folder, and ``-gains FOLDER`` reads
those files from an earlier run instead. The window of the comparator deck is
20 mV times that G. The comparator's devices are split over two edge decks at
each corner, and the first of them also finds the nominal trip.

The run recorded below is ``make offset-split`` on the working tree of commit
6e000c0, with G = 4.83, 4.71 and 4.80 at tt, ss and ff from its own offset
runs. The schematic's G lies 9 to 14 % above the model bench's on the
extracted core, so the sample-and-hold and comparator rows are referred
through the larger gain. The run took 1050 s on two cores (three corners, 12
ngspice runs). Each cell below gives the slope (referred mV per mV at the
gate) and, after the slash, the referred sigma in mV.

.. list-table::
   :header-rows: 1
   :widths: 14 24 14 16 16 16

   * - Device
     - Model, W by L (um)
     - Sigma (mV)
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - Receptor feedback Mfb
     - nfet_01v8, 4 by 4
     - 0.850
     - -0.993 / 0.844
     - -0.993 / 0.844
     - -0.993 / 0.844
   * - Receptor amplifier Mamp
     - nfet_01v8, 6 by 2.7
     - 0.845
     - -1.213 / 1.024
     - -1.204 / 1.017
     - -1.226 / 1.035
   * - Receptor load Mload1
     - pfet_01v8, 0.5 by 16
     - 2.086
     - -0.099 / 0.206
     - -0.089 / 0.186
     - -0.110 / 0.228
   * - Receptor load Mload2
     - pfet_01v8, 0.5 by 16
     - 2.086
     - -0.206 / 0.429
     - -0.187 / 0.391
     - -0.226 / 0.472
   * - Pair MRIGHT, MLEFT (each)
     - nfet_01v8, 8 by 2, nf 2
     - 0.850
     - 1.000 / 0.850
     - 1.000 / 0.850
     - 1.000 / 0.850
   * - Mirror MLOAD, MOUT (each)
     - pfet_01v8_lvt, 1 by 16
     - 2.725
     - 0.358 / 0.974 to 0.976
     - 0.356 / 0.969 to 0.971
     - 0.368 to 0.370 / 1.004 to 1.007
   * - Cascodes MCASA, MCASB (each)
     - nfet_01v8_lvt, 8 by 0.5, nf 2
     - 2.750
     - 0.008 / 0.021
     - 0.009 / 0.026
     - 0.007 / 0.019
   * - Trim diode, reference and bits
     - nfet_01v8 and pfet_01v8
     - 0.62 to 3.40
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Hold OTA pair MINP, MINN (each)
     - nfet_01v8, 4 by 2, nf 2
     - 1.202
     - 0.206 / 0.247
     - 0.211 / 0.254
     - 0.207 / 0.249
   * - Hold OTA loads MLOADA, MLOADB, MCOPYA, MCOPYB (each)
     - pfet_01v8_lvt, 1 by 4
     - 5.450
     - 0.110 to 0.112 / 0.60 to 0.61
     - 0.113 to 0.116 / 0.61 to 0.63
     - 0.113 to 0.116 / 0.62 to 0.63
   * - Hold OTA sinks MSINKD, MSINK (each)
     - nfet_01v8, 2 by 4, nf 2
     - 1.202
     - 0.187 to 0.188 / 0.225 to 0.226
     - 0.190 to 0.192 / 0.229 to 0.231
     - 0.191 to 0.192 / 0.229 to 0.230
   * - Hold follower MFOLLOW
     - pfet_01v8_lvt, 2 by 0.5
     - 10.900
     - 0.002 / 0.017
     - 0.002 / 0.017
     - 0.002 / 0.017
   * - Comparator pair MI_x, MI_y (each)
     - nfet_01v8, 4 by 0.5, nf 2
     - 2.404
     - 0.238 / 0.572
     - 0.251 to 0.254 / 0.605 to 0.611
     - 0.244 to 0.247 / 0.587 to 0.593
   * - Comparator latch MN_p, MN_q (each)
     - nfet_01v8, 1 by 0.3
     - 6.208
     - 0.019 to 0.022 / 0.120 to 0.136
     - 0.032 to 0.035 / 0.201 to 0.216
     - 0.020 / 0.121
   * - Comparator latch MP_p, MP_q (each)
     - pfet_01v8_lvt, 1 by 0.35
     - 18.424
     - 0.017 to 0.019 / 0.313 to 0.358
     - 0.005 to 0.007 / 0.092 to 0.138
     - 0.024 / 0.450
   * - Comparator plate switches MS_xe, MS_ye, MS_xt, MS_yt (each)
     - pfet_01v8_lvt, 0.42 by 0.35
     - 28.429
     - 0.002 to 0.005 / 0.07 to 0.14
     - 0 to 0.012 / 0 to 0.35
     - 0.005 / 0.14
   * - Comparator precharge and tracking switches (8)
     - pfet_01v8 and lvt devices, 0.42 wide
     - 21.9 to 28.4
     - 0 / 0
     - 0 to 0.002 / 0 to 0.06
     - 0 / 0

The V axis gives the same figures as the H axis to the third decimal, since
its pair, sample-and-hold and mirror are the same devices or copies of them.
The trim reads zero because at code 00000 no trim current flows. One step of
the comparator's search is 0.0024 to 0.0025 referred per mV at the gate, so a
zero among its switches means under about 0.07 mV, and a switch that reads one
or two steps is at the resolution of the run. At ss the plate switches MS_xe
and MS_ye read five steps each, 0.35 mV referred.

Block sums, root sums of squares of the column above, in mV sigma referred to
the PR difference:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - ss
     - ff
   * - One photoreceptor, 1 nA (100 pA and 5 nA within 0.01 mV)
     - 1.410
     - 1.391
     - 1.435
   * - Two photoreceptors of one axis
     - 1.994
     - 1.967
     - 2.029
   * - Difference circuit, one axis
     - 1.830
     - 1.824
     - 1.862
   * - Sample-and-hold, one axis
     - 1.299
     - 1.336
     - 1.336
   * - Held gradient, estimate
     - 3.002
     - 2.997
     - 3.061
   * - Held gradient, offset bench (30 seeds, extracted core, commit b30ffc9)
     - 2.94 (H), 3.78 (V); 3.10 (H), 3.74 (V) over 90
     - not run
     - not run
   * - Upper H comparator edge, estimate
     - 0.980
     - 1.062
     - 1.098
   * - Comparator edges, comparator-offset run
     - 1.04 to 1.31 at G = 4.662
     - not run
     - not run

The estimate of the held gradient lies within 4 % of the H axis and 20 % under
the V axis over 90 samples; the spread of a 30-seed sigma is about 13 %. Three findings stand out.
The receptor amplifier and feedback devices, not the PMOS load, set the
receptor's share, because the long load reaches PR with a slope of only 0.1 to
0.2. The lvt mirror contributes as much as the pair, because its 16 um2 of
pfet_01v8_lvt has a sigma of 2.7 mV and still reaches the output with a third
of its gate shift. The sample-and-hold, which the planned budget leaves out, adds
1.30 to 1.34 mV through the lvt loads of its OTA. In the comparator the input
pair carries most of the offset, and each latch PMOS reaches 0.45 mV at ff. The
estimate for the edge, 0.98 mV at tt, lies a little below the measured 1.04 to
1.31 mV. The two are referred through different gains, 4.83 here and 4.662 in
the comparator-offset run, and at the latter the same trip would read 1.02 mV.
The estimate also leaves out the mismatch of the sampling capacitors.

Budget
------

The split sets the shares, and the measured totals set the size. The three
mismatch rows are the split's figures times 3.78 / 3.002 = 1.259, so that
together they give the 3.78 mV of the worse axis in the offset bench of the
clean-clone CI run of commit b30ffc9. Two further draws of 30 samples of the
same bench on that commit (``signoff sim signoff/bobgrad.toml offset --corner
tt_1v80_27C --seed 1`` and ``--seed 2``) gave 2.77 / 3.44 and 3.54 / 3.98 mV
(H / V), so over the 90 samples the sigma is 3.10 mV on H and 3.74 mV on V, and
one draw came within 0.02 mV of the 4 mV limit. The same draws on commit
3ca1281, before each pair had its own tail, gave 3.17 and 3.33 mV over its 90
samples, and on commit a55457d, before the drain switches, 3.15 and 3.25 mV.
Adding devices reorders the mismatch draws, so each set of 30 is a new sample,
and the standard error of a sigma over 90 samples is about 7.5 %. The rise on V
is about 1.1 standard errors of the difference. The split has not been run on
the new circuit. No mismatch run exists at ss and ff, so the same factor is used there.
The comparator row is the worst edge of the comparator-offset run, 1.31 mV at
G = 4.662, that is 6.11 mV at GRAD, referred again through the model bench's
G of 4.376. At ss and ff it is scaled by the split's ratio of that corner to
tt, 1.056 and 1.114, taken at GRAD because the split refers each corner
through its own G. The noise row is the total of the noise estimate with the
photoreceptors at 100 pA. The systematic rows take the larger of the H and V
axes from the model bench. The window edges are the largest of the four trip
offsets with nominal devices.

The pedestal row takes the model bench alone. The hold bench now reads its
pedestal at the highest held level, 1.45 to 1.57 V, where it grows to 2.10,
1.80 and 4.77 mV at GRAD, while the model bench fits P over held gradients
within about 0.23 V of VMID, the range of the threshold and the 4:1 signals.

All figures are in mV referred to the PR difference. Random rows give sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - Photoreceptor mismatch, two receptors
     - 2.51
     - 2.48
     - 2.55
   * - Difference offset
     - 2.30
     - 2.30
     - 2.34
   * - Sample-and-hold offset
     - 1.64
     - 1.68
     - 1.68
   * - Comparator offset
     - 1.40
     - 1.48
     - 1.61
   * - Noise (estimate from ``.noise``)
     - 0.75
     - 0.65
     - 0.92
   * - Random, root sum of squares
     - 4.10
     - 4.11
     - 4.28
   * - Random, 3 sigma
     - 12.30
     - 12.32
     - 12.83
   * - V_0 of the integrator (0.49, 0.48, 1.87 mV at INT)
     - 0.11
     - 0.11
     - 0.44
   * - Hold pedestal (1.49, 0.15, 2.08 mV at GRAD)
     - 0.34
     - 0.03
     - 0.49
   * - Window edges, nominal devices (1.06, 1.44, 0.81 mV at GRAD)
     - 0.24
     - 0.33
     - 0.19
   * - Supply ripple, 20 mV at 1 MHz
     - 0.40
     - 0.24
     - 0.32
   * - Systematic, sum
     - 1.09
     - 0.71
     - 1.45
   * - Total, 3 sigma plus systematic
     - 13.39
     - 13.03
     - 14.28
   * - Smallest PR difference at 4:1 (200 pA, 1 nA, 5 nA)
     - 47.61
     - 43.16
     - 52.61
   * - Set side, margin from the PR difference
     - 27.61
     - 23.16
     - 32.61
   * - Set side, margin from the held 4:1 gradient through G
     - 22.60
     - 18.74
     - 27.25
   * - Clear side, margin
     - 20.00
     - 20.00
     - 20.00
   * - Left on the set side (held gradient)
     - 9.21
     - 5.71
     - 12.97
   * - Left on the clear side
     - 6.61
     - 6.97
     - 5.72

The held gradient follows a tanh, so a 4:1 pattern gives less at GRAD than G
times its PR difference. We therefore also read the set side from the held 4:1
gradient of the weaker axis divided by G (186.4, 168.3 and 200.0 mV at GRAD in
the model bench's whole-cell run), which is the tighter of the two and is the
one the table leaves over. Errors that enter at the photoreceptors see only
0.69 to 0.77 of G at 4:1 (the slope of the tanh law with the model bench's
kappa), so this reading is conservative for them. The clear side is the
tightest at tt and ff, and the set side at ss, where the 4:1 signal is
smallest. Every corner keeps at least 5.7 mV, more than a quarter of the
threshold. With the hold bench's pedestal at the highest held level in place of
the model bench's, the clear side at ff would keep 5.1 mV.

Against the planned budget in section "Decision error budget" of "bobgrad
architecture" (9.3 mV random plus 3 mV) the random part is 3.0 to 3.5 mV
larger, from the sample-and-hold offset that it leaves out, from noise and
from the comparator, and from the measured mismatch, which the split's shares
now scale to 3.78 mV. The comparator's sigma of 1.40 to 1.61 mV is above the
1 mV that the planned budget allots to it, and the row comparator_offset stays
open in ``signoff/pending``.

Not covered
-----------

- Crossed corners. At the sixteen crossings of the saliency bench V_0 stays
  within -2.23 to +0.77 mV at GRAD (0.54 mV referred) and every decision 3 mV
  from the threshold comes out right with at least 1.80 mV referred
  (``doc/crossed_corners.rst``, commit b30ffc9, schematic). On commit 3ca1281 a
  comparator at ff, 1.62 V, 0 C tripped more than 2.2 mV referred beyond its
  nominal edge. The budget was not worked out at the crossings.
- Mismatch away from tt. The offset bench and the comparator-offset run are at
  tt only, and ss and ff use the tt scale factor on their own split.
- The trim. The budget is before trim. The split reads the trim devices at
  code 00000, where they carry no current, so the mismatch of the trim steps
  themselves is not in it.
- Gain mismatch. VTH is common to the array, so a cell whose G differs from
  the nominal one sees a different referred threshold. The frame bench's 30
  seeds gave a G sigma of 0.24 (about 5 %, ``make frame-mismatch``, run before
  the park switch was removed and not repeated), that is about 1 mV at the
  threshold, which the table does not include.
- The mismatch of capacitors (C_int, C_hold and the comparator's plates), of
  the bias leaf and of the tail devices, which the split does not shift. The
  offset bench and the comparator-offset run include them.
- Noise below 1 Hz and the other items listed as not estimated in the noise
  estimate.
