Real-number model
=================

The model describes one pixel by the equations of its blocks, in
SystemVerilog with real-valued ports (``model/bobgrad_model.sv``). It is
driven by the same control lines as the transistors, so the sequencer RTL
runs it frame by frame in Icarus, and every figure in it is read at run time
from a parameters file that the model bench writes from block runs at one
corner. No figure is typed into the model.

Equations
---------

Each photoreceptor follows the log law in its steady state
(``model/bobgrad_receptor_model.sv``)::

    PR = PR_1n + S ln((I_ph + I_dark) / 1 nA)

While RESET is high, INT sits at VMID + V_0 of the pair that the axis
selects. Once RESET falls and while INTEGRATE stays high, INT ramps at the
tanh current of a weak-inversion pair::

    dINT/dt = (I_tail / C_int) tanh(kappa dPR / 2 U_T)

with dPR = PR_RIGHT - PR_LEFT on H and PR_UP - PR_DOWN on V, plus the trim
code (sign and magnitude) times the trim step. U_T is kT/q at the corner's
temperature. With T_int = 4 us the swing I_tail T_int / C_int is the
amplitude of the held gradient.

While its SAMPLE line is high, each hold tracks INT with its pedestal, its
gain and the supply ripple that reaches it::

    GRAD = VMID + P + g (INT - VMID) + H_s (VDD(t - tau) - VDD_0)

The fall of SAMPLE freezes that value, and in hold GRAD drifts at the droop
rate and follows the supply by H_h. H_s and tau are the magnitude and the
phase of the 1 MHz supply transfer while sampling, tau being the delay that
gives that phase. At the rise of STROBE the window decision is latched::

    SAL = (GRAD_H - VMID > w + e_hh  or  VMID - GRAD_H > w + e_hl)
      and (GRAD_V - VMID > w + e_vh  or  VMID - GRAD_V > w + e_vl)

where w = VTH - VMID and e are the offsets of the four comparator edges
referred to GRAD. CLEAR resets SAL.

What the model leaves out: the settling of the photoreceptor, noise,
mismatch (the model is the nominal cell at a corner), any change of the
difference law with the PR level beyond what the whole-cell comparison shows,
and the first frame after power-up, which the array discards.

The model bench
---------------

The ``model`` bench of ``signoff/bobgrad.toml`` is a command bench
(``scripts/model.tcl``, fits in ``scripts/model_fit.tcl``). At the corner that
``signoff`` gives, it simulates through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, with the core extracted from its layout and the other
leaves as schematics:

.. list-table::
   :header-rows: 1

   * - deck
     - what it runs
     - figures
   * - ``model_receptor``
     - one photoreceptor with its bias, photodiode and four pair loads, 13
       operating points from 100 pA to 10 nA
     - PR_1n, S, I_dark (least squares over a grid of I_dark)
   * - ``model_difference``
     - the cell with PR_LEFT to PR_DOWN from sources through 100 kOhm at the
       PR level of 1 nA, control lines from pulse sources with the sequencer's
       edges and source resistance, eleven differences from -60 to +60 mV on
       each axis in one run, a frame with both trims at 8 steps, and 350 us of
       hold
     - kappa, swing, V_0 on each axis (weighted least squares), P on each axis
       and g, trim step, droop, T_int
   * - ``model_ripple``
     - the core with both loops closed, H sampling: an AC run from VDD at
       1 MHz, then a transient holding under a 10 mV sine
     - H_s, its phase, H_h
   * - ``model_edges``
     - the saliency block with its drivers, one decision a run, each edge found
       by seven steps of bisection within 8 mV of the threshold
     - e_hh, e_hl, e_vh, e_vl
   * - ``model_cell``
     - the whole cell with its photodiode and four neighbour photoreceptors, 12
       frames at 200 pA, 1 nA and 5 nA (geometric mean of each pair) with
       right/left 1, 1.25, 2 and 4 and up/down the inverse
     - GRAD - VMID on both axes, the transistor side of the agreement

The fits weight each point by the inverse of its allowance in the agreement,
so that the law meets 1 mV near zero as well as 10 % at the ends. A kappa at
the end of its range (0.1 to 2) is printed as a note, not an error: the law
does not fit, and the agreement shows it.

The bench then writes ``parameters.txt``, runs the sequencer RTL with the
model in Icarus over the photocurrents of the whole-cell frames
(``model/bench/agreement_tb.sv``), and prints ``agreement``, the worst over
the 24 held gradients of::

    |model - transistors| / max(10 % of |transistors|, 1 mV)

with GRAD - VMID on both sides, so that VMID never sits inside the allowance.

Figures at the three corners
----------------------------

From ``make model-records`` at commit 604fc0d for tt and ff, and its ss corner
run again at commit fefab57 after the window edges' fix below (``signoff sim``
of the model bench at each corner, extracted core). Voltages at GRAD unless the
name says otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - PR at 1 nA
     - 0.880 V
     - 0.986 V
     - 0.731 V
   * - log slope S
     - 36.5 mV
     - 33.2 mV
     - 41.7 mV
   * - dark current of the fit
     - 12 pA
     - 12 pA
     - 18 pA
   * - kappa
     - 0.634
     - 0.636
     - 0.591
   * - swing I_tail T_int / C_int
     - 360 mV
     - 324 mV
     - 423 mV
   * - V_0 at INT, H / V
     - +0.62 / +0.68 mV
     - -0.44 / -0.38 mV
     - +1.98 / +2.06 mV
   * - largest residual of the law
     - 2.4 mV
     - 2.1 mV
     - 5.4 mV
   * - hold pedestal P, H / V
     - -2.25 / -2.03 mV
     - -0.33 / -0.40 mV
     - -2.54 / -2.00 mV
   * - hold gain g
     - 0.981
     - 0.978
     - 0.987
   * - small-signal gain G
     - 4.32
     - 4.28
     - 4.18
   * - trim step, referred
     - 0.98 mV
     - 0.70 mV
     - 1.38 mV
   * - droop in hold
     - 0.40 mV/ms
     - 0.56 mV/ms
     - 0.09 mV/ms
   * - VDD to GRAD at 1 MHz, sampling (phase) / holding
     - -30.5 dB (+31 deg) / -37.1 dB
     - -31.4 dB (+33 deg) / -37.7 dB
     - -29.6 dB (+27 deg) / -36.6 dB
   * - window edges hh / hl / vh / vl
     - -0.06 / +1.19 / -0.19 / +1.06 mV
     - -0.06 / +1.31 / -0.19 / +1.31 mV
     - -0.06 / +0.56 / -0.06 / +0.56 mV
   * - agreement (row model_agreement, limit 1)
     - 0.50
     - 0.27
     - 0.60

The worst points lie at 5 nA, where the receptors' slope is steeper than the
single slope of the fit, so the model falls short of the cell at 2:1 and 4:1
(at ff 216.4 mV from the model against 230.3 mV from the cell at 4:1, 6 %). At
zero gradient the model and the cell stay within 0.4 mV of each other at every
corner. The droop here is read over 350 us at the held levels of the last
frame, so it is not the worst over the held range that the droop row takes.
The trim step runs from 0.70 to 1.38 mV over the corners against the 1 mV of
the plan.

The first records of this bench gave window edges at ss that moved by several
millivolts from one run to the next (hh +0.31 and then +4.94 mV). The
comparators there fire about 165 ns after the strobe, after the 150 ns of fine
steps that the edge deck then had, so a decision could fall on a long step.
The fine steps now cover 300 ns, and each decision checks that FIRE fell
inside them, or the bench fails.

The held gradient against the PR difference, with the model over the points
of both transistor runs (``doc/gradient.png``), and PR against photocurrent
(``doc/receptor.png``), both made by ``scripts/datasheet_plots.py`` from the
same runs:

.. image:: gradient.png

.. image:: receptor.png

Ripple against the phase of the sine
------------------------------------

The ripple row runs eight phases on the transistors. ``make model-records``
also runs the model over 36 phases (``scripts/model_ripple.tcl``,
``model/bench/ripple_tb.sv``): one frame for each phase of a 1 MHz sine on
VDD at the start of the frame, each held gradient taken against a frame
without the sine and referred through G.

.. list-table::
   :header-rows: 1

   * - worst held shift, referred
     - tt
     - ss
     - ff
   * - model, 20 mV peak
     - 0.20 mV
     - 0.18 mV
     - 0.22 mV
   * - transistors, 20 mV peak (ripple row, sign-off run of 96c3477)
     - 0.153 mV
     - 0.159 mV
     - 0.144 mV
   * - model, 100 mV peak
     - 0.98 mV
     - 0.90 mV
     - 1.12 mV
   * - transistors, 100 mV peak (stretch row, sign-off run of 96c3477)
     - 0.641 mV
     - 0.814 mV
     - 0.720 mV

The model's transfer is linear and takes all of its supply feedthrough from
the hold, so it reads 10 to 55 % above the transistors, most at 100 mV. Its
curve (``doc/ripple.png``) shows where the worst phase lies: a frame whose
sine starts near 70 or 250 degrees.

.. image:: ripple.png

Planted fault
-------------

``tests/faults/bias_reference_stacks.patch`` keeps one of the three stacks
of the bias leaf's reference diode. Every current copied from NBIAS triples,
the swing with it, and the held gradients leave their range at 4:1 and at the
ends of the sweep. In the sign-off run of commit 96c3477 it failed
model_agreement at ss (1.84), while tt and ff stayed inside (0.58); a
``[[fault]]`` of ``signoff/bobgrad.toml`` needs one corner to fail.

The sequencer bench (``doc/sequencer.rst``) runs the model with the figures
at typical from ``model/parameters/tt_1v80_27C.txt``, which ``make
model-records`` writes.
