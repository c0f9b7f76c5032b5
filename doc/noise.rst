Noise estimate
==============

The salient bit is decided on held gradients that carry the noise of the two
photoreceptors of each pair, the difference circuit, the sample-and-hold and
the comparator. ngspice has no periodic noise analysis and its devices are
silent in transient, so every figure here is an estimate. Each one comes from
a ``.noise`` analysis at an operating point that stands for one phase of the
frame, turned into a sampled rms value by the arithmetic written down below.
All figures come from the schematic netlists with the estimated wire loads,
not from the extracted core.

Every figure is one sigma. We give it at its own node and referred to the
photoreceptor difference, through the gain G of the same corner, as the
threshold is referred.

Method
------

``make noise`` runs ``tclsh scripts/noise.tcl -jobs 2`` and keeps its output
in ``build/noise.txt``, and ``make noise CORNERS=tt_1v80_27C`` runs one
corner. The script composes the four plain decks ``benches/noise_*.sp`` at
each corner through ``project::compose`` in ``scripts/project.tcl``, which
``scripts/run_bench.tcl`` uses too. Each deck gets the kit's models, the
corner's supply and temperature, and the xschem netlists. The script runs the
twelve decks two at a time and does the arithmetic in
``scripts/noise_arithmetic.tcl``, whose known answers are in
``tests/noise.test``. G comes from the difference deck of the same run, as
described below. A failed run, a missing or
non-finite figure, an error line in a log, a spectrum whose integral here
differs from ngspice's own total by more than 2 %, an unbalanced pair or a
held gradient away from VMID stops it with a non-zero exit. CI does not run
it.

Spectra run from 1 Hz to 1 GHz (the comparator pair to 1 THz), so flicker
noise counts from 1 Hz up. Slower noise acts as a drift of the offset between
trims and is left out.

Photoreceptors
~~~~~~~~~~~~~~

One receptor with its photodiode (the kit's sky130_fd_pr__photodiode,
10 by 10 um), its own bias block and the load of four pairs and wire that the
fixture gives it, at 100 pA and 1 nA. A current source is silent in
``.noise`` and the diode model makes shot noise only of its own leakage, so the
deck adds the photocurrent's shot noise, 2 q I_ph, at PD. It comes from the
thermal noise of a 1 kOhm resistor through a transconductance set for the
corner's temperature, and the deck checks its density against 2 q I_ph on a
quiet load at each light. It raises the receptor's noise over the band by
about 10 % (627 against 573 uV at tt and 100 pA).

The pair sees each receptor through the integrator, that is averaged over the
4 us window from the fall of RESET to the fall of INTEGRATE. We weight the PR
spectrum with sinc^2(pi f T_int) and integrate it. The receptor's bandwidth is
about 10 kHz at 100 pA and 150 kHz at 1 nA, against 1/(2 T_int) = 125 kHz, and
a broad tail of its amplifier's noise lies above 1/T_int. Neither the slow
limit (the whole band passes) nor the white one (S / 2 T_int) holds: the window
keeps 57 to 61 % of the receptor's variance at 100 pA and 35 to 39 % at 1 nA.
Two independent receptors form the PR difference, so the referred figure is
sqrt(2) times the one at PR.

Difference circuit
~~~~~~~~~~~~~~~~~~

The core sits in cycles 2 to 5: H pair integrating, H sample-and-hold
sampling, trim code 00000. Both pair inputs sit at the PR level of a 1 nA
receptor, driven from quiet sources, and a source holds INT at VMID. The
current noise of the pair and mirror at INT is the current in that source,
which the deck reads as a voltage through a current-controlled source. On
C_int after the window it gives::

    sigma_V^2 = (T_int / C_int)^2 integral of S_I(f) sinc^2(pi f T_int) df,

which is S_I T_int / (2 C_int^2) for a white S_I. At tt the white part is
7.0e-26 A^2/Hz, close to the shot noise of the pair and mirror devices at
50 nA each, and flicker noise rises above it below about 3 kHz.

The same deck gives G = G_m T_int / C_int from AC runs: G_m from the PR
difference to the current into INT at 1 kHz, and C_int from the admittance of
INT at 100 kHz, which counts every capacitance on INT, both sample-and-hold
inputs included. G is 4.64 to 4.76, inside the 4.4 to 4.9 that the frame bench
measures. The reset switch leaves kT/C_int on that capacitance.

Sample-and-hold
~~~~~~~~~~~~~~~

A first core sits in cycle 6, H sampling a held INT (a quiet source at VMID),
loaded by the saliency block and 100 fF of readout as in the hold_loop bench.
The noise at HOLD over the band is what the hold switch freezes when it opens.
It holds the switches' kT/C and the OTA's noise inside the loop, and it is
about three times kT/C_hold alone (310 against 91 uV at tt): the OTA's first
stage has a gain near one, so the noise of its second stage and mirrors
reaches HOLD almost undivided across the loop bandwidth, with flicker noise
below a few kHz on top. It reaches GRAD through the follower's gain (0.97).

A second core sits in cycle 15, both loops holding and the comparators
tracking. Its hold nodes float and have no operating point, so quiet sources
hold them at the level that puts GRAD at VMID. A top-level source may name a
node inside a subcircuit instance in ngspice, which is how they reach it. The
band noise at GRAD is then the follower's own, and it is what the comparator's
plates take when they are released. We add it to the sampled figure as
independent, which overstates its flicker part, because the loop left the
follower's slow noise on HOLD with the opposite sign.

Comparators
~~~~~~~~~~~

The comparator is a clocked StrongARM with no static operating point in its
decision, so its figure is the kT/C of its sampling capacitors plus its input
pair's noise over the integration before the latch regenerates, worked by hand
from AC and ``.noise`` runs of one comparator whose plates, pair drains and
latch outputs are held by quiet sources.

Plates. The top plate is released first and keeps kT C_top of charge, and the
bottom plate is released from its evaluation level later, with the top plate
floating. Referred to GRAD, one side gives::

    kT C_top / C_c^2 + kT / (C_bottom - C_c^2 / C_top),

with C_top and C_bottom the total capacitance of each plate and C_c the
coupling between them, all from AC runs in the tracking phase (40, 56 and
34 fF at tt). Both sides of the comparator add.

Pair. The differential drain current noise comes from ``.noise`` with the
tail on, the drains at VDD - 0.3 V and the latch outputs at VDD, so the latch
devices are off. It is integrated for::

    t_int = (C_p V_tn + C_o |V_tp|) / I_D,

the time the pair's current at full tail takes to pull the drains by the
latch NMOS threshold and the outputs by the latch PMOS threshold, with the
thresholds from the model at that bias. It is referred to the plate through
g_m and to GRAD through C_top / C_c in the decision phase. t_int is 82 ps at
tt, 141 ps at ss and 37 ps at ff. FIRE rises slowly (its driver has L = 2 um),
so the tail turns on at a lower overdrive, which gives more g_m per charge and
less noise than this. The pair figure is therefore an upper estimate, and the
one we know least well, since it rests on the integration time. At ff the
model's threshold of the latch PMOS is only 0.07 V, which makes t_int short.

Results
-------

``make noise`` on commit c9bf5f5, schematic netlists, corners tt_1v80_27C,
ss_1v62_0C and ff_1v98_70C, uniform light at 1 nA (and 100 pA for the
photoreceptors), about 80 s on two cores. Each cell gives uV at the node and,
after the slash, mV referred to the photoreceptor difference.

.. list-table::
   :header-rows: 1
   :widths: 34 8 19 19 19

   * - Contribution
     - Node
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - Gain G
     -
     - 4.763
     - 4.709
     - 4.642
   * - Photoreceptors, 100 pA
     - PR
     - 480.3 / 0.679
     - 425.4 / 0.602
     - 554.8 / 0.785
   * - Photoreceptors, 1 nA
     - PR
     - 343.2 / 0.485
     - 306.9 / 0.434
     - 397.7 / 0.562
   * - Difference pair and mirror
     - INT
     - 383.5 / 0.081
     - 345.0 / 0.073
     - 428.5 / 0.092
   * - Reset switch, kT/C_int
     - INT
     - 62.6 / 0.013
     - 56.6 / 0.012
     - 71.2 / 0.015
   * - Hold loop, sampled on C_hold
     - HOLD
     - 310.1 / 0.063
     - 276.8 / 0.057
     - 357.4 / 0.074
   * - Hold follower, in hold
     - GRAD
     - 207.5 / 0.044
     - 194.7 / 0.041
     - 220.5 / 0.048
   * - Comparator plates, kT/C
     - GRAD
     - 771.0 / 0.162
     - 681.4 / 0.145
     - 894.2 / 0.193
   * - Comparator pair, to latch
     - GRAD
     - 1184.1 / 0.249
     - 858.9 / 0.182
     - 1985.7 / 0.428
   * - Total, photoreceptors at 1 nA
     -
     - 0.580 mV
     - 0.503 mV
     - 0.744 mV
   * - 3 sigma
     -
     - 1.74 mV
     - 1.51 mV
     - 2.23 mV
   * - Total, photoreceptors at 100 pA
     -
     - 0.750 mV
     - 0.653 mV
     - 0.923 mV
   * - 3 sigma
     -
     - 2.25 mV
     - 1.96 mV
     - 2.77 mV

The totals are root sums of squares of the referred column. The photoreceptors
and the comparator's pair set them. The worst is ff with the photoreceptors at
100 pA, 0.92 mV sigma and 2.8 mV at three sigma, referred to the photoreceptor
difference.

What was not estimated
----------------------

These are left out of the figures above:

- the noise of VMID, VTH, IREF and the supply, which come from outside the cell;
- the trim DAC at a code other than 00000, whose current adds its own noise at INT;
- the latch's regeneration after the integration, and kickback onto the plates;
- noise below 1 Hz, and the correlation that cancels part of the follower's flicker noise;
- the V axis on its own, which uses the same circuits as the H figures here;
- the extracted core, and any change of the operating points by mismatch;
- crossed corners and temperatures between the three corners.
