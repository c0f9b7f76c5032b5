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
     - one photoreceptor with its bias, photodiode and the array load of four
       pairs, 13 operating points from 100 pA to 10 nA
     - PR_1n, S, I_dark (least squares over a grid of I_dark)
   * - ``model_difference``
     - the cell with the array's readout loads and PR_LEFT to PR_DOWN from
       sources through 100 kOhm at the PR level of 1 nA, control lines from
       pulse sources with the sequencer's edges and source resistance, eleven
       differences from -60 to +60 mV on each axis in one run, a frame with
       both trims at 8 steps, and 100 us of hold
     - kappa, swing, V_0 on each axis (weighted least squares), P on each axis
       and g, trim step, droop, T_int
   * - ``model_ripple``
     - the core with both loops closed, H sampling: an AC run from VDD at
       1 MHz, then a transient holding under a 10 mV sine
     - H_s, its phase, H_h
   * - ``model_edges``
     - the saliency block with its drivers, one edge of each axis a run (hh
       with vh, then hl with vl) read from the comparators' own outputs, each
       edge found by seven steps of bisection within 8 mV of the threshold,
       14 runs
     - e_hh, e_hl, e_vh, e_vl
   * - ``model_cell``
     - the whole cell with its photodiode and four neighbour photoreceptors, 12
       frames at 200 pA, 1 nA and 5 nA (geometric mean of each pair) with
       right/left 1, 1.25, 2 and 4 and up/down the inverse, spaced 51, 34 and
       24 us at the three levels, then 3 frames 40 us apart with V at 1:1 at
       1 nA after H at 4:1, 10:1 and 1:10 (left/right 1/4, 1/10 and 10/1 nA)
     - GRAD - VMID on both axes, the transistor side of the agreement
   * - ``model_idle``
     - the same cell and neighbours, five frames each from the DC state with
       AXIS low, as after a long idle: both axes 4:1 and V alone 4:1 at
       100 pA, V alone 4:1 at 2.5 nA, both axes 1.12:1 at 1 nA, and V 1:1 with
       H 10:1 at 1 nA
     - GRAD - VMID on both axes, the transistor side of ``agreement_idle``

Every receptor output in these decks carries the array's load
(``benches/loads.inc``). Each of the four cells that read a receptor has its
input pair on it, and each pair is drawn as the difference circuit has it:
its tail, its drain switches on its own AXIS phase, its cascodes, and its other
input on a slow copy of the line. A pair that switches in at an axis edge
therefore kicks the line as it would in the array.

The decks run two at a time, each ngspice on one thread. The receptor deck
gives the PR level of the difference deck, and the difference deck gives the
gain that sets the threshold of the edge deck, so these three run one after
another while the whole-cell, idle and ripple decks run beside them. Every
failure check of a deck stops the bench: an ngspice error or failed measure, a
log cut short of the records that the deck announces, an edge run whose FIRE
came outside its fine steps or that left a comparator undecided, a frame
count that does not match the patterns, and a whole-cell or idle frame whose
measured PR differences stand more than 20 % or 2 mV from what the receptor fit
gives for its pattern (``model_fit::check_patterns``), since the photocurrents
are written both in each deck and in ``model_fit::cell_patterns`` or
``model_fit::idle_patterns``. The idle deck reads its PR differences 1 us before the frame.

The fits weight each point by the inverse of its allowance in the agreement,
so that the law meets 1 mV near zero as well as 10 % at the ends. A kappa at
the end of its range (0.1 to 2) is printed as a note, not an error: the law
does not fit, and the agreement shows it.

The bench then writes ``parameters.txt``, runs the sequencer RTL with the
model in Icarus over the photocurrents of the whole-cell frames
(``model/bench/agreement_tb.sv``), and prints ``agreement``, the worst over
the 30 held gradients of::

    |model - transistors| / max(10 % of |transistors|, 1 mV)

with GRAD - VMID on both sides, so that VMID never sits inside the allowance.
It prints ``agreement_idle`` the same way over the 10 held gradients of the
idle deck, which the project's row ``model_agreement_idle`` holds to 1.

Time steps and run time
-----------------------

Under the trapezoidal rule the held gradients rang from one time step to the
next while the comparators tracked, about 1.5 mV peak to peak at typical, and
a reading fell on either level (``doc/failures/model_bench.rst``). The
sign-off configuration now damps the rule a little for every simulation
(``options = "xmu=0.45"`` under ``[spice]``).
With the ringing gone, steps of up to 1 us
between the frames move no reading of the whole-cell and difference decks by
more than 0.25 mV against 200 ns, so both decks take 1 us.

The photoreceptors set the spacing of the whole-cell frames. At 200 pA a step
of the PR difference halves every 5 us, and the frames there keep the 35 us
from a change of photocurrent to the next frame that the deck had before. At
1 nA and 5 nA the difference has settled to under 0.01 mV after 18 and 8 us.
The photocurrents now change 16 us after a frame starts, once it has held both
axes and GRAD has been read, and the first frame starts 60 us after power-up.
In runs of the whole-cell deck alone at typical on the extracted core, both
with the damping, the old spacing (60 us everywhere, first frame at 100 us,
200 ns steps) and the new one gave the same held gradients within 0.23 mV at
zero gradient and within 0.28 mV at 200 mV. Without the damping the same
change had moved the zero-gradient frames by up to 0.9 mV.

The difference deck's droop is read over 100 us in place of 350 us. The held
levels drift in a straight line from 10 us after the strobe on, and the two
spans gave 0.4062 and 0.4074 mV/ms in a run of that deck alone at typical.

The edge deck's fine steps, a breakpoint every 0.5 ns, start at the strobe.
The first run covers 300 ns. FIRE comes at the same time in every run at a
corner, so each later run stops its fine steps 20 ns after the first run's
FIRE, where both comparators have decided within 3 ns even in the last step of
the bisection at ss.

CPU seconds of ``signoff sim signoff/bobgrad.toml model`` at each corner, from
``/usr/bin/time`` on this machine while other benches ran beside it (load
average 3 to 19). The bench before is that of commit 8a47e2e, run in a copy of
the same working tree:

.. list-table::
   :header-rows: 1

   * - corner
     - before, CPU s
     - now, CPU s
     - now, wall s
   * - tt_1v80_27C
     - 234 and 303 (two runs)
     - 117
     - 77
   * - ss_1v62_0C
     - 287
     - 137
     - 99
   * - ff_1v98_70C
     - 286
     - 120
     - 72

The bench now takes 40 to 50 % of its former CPU time at each corner, and in a
sign-off run the bench and its planted fault at the three corners together
take about 13 CPU minutes (6.2 and 6.8), where they took about 47 (23 and 24).
What remains is set by the 29 frames of the whole-cell and difference decks
and by the 14 edge runs. Each control edge of a frame costs the solver about
20 steps, and each edge run about 1300 steps at typical, most of them in its
fine steps.

Figures at the three corners
----------------------------

From ``make model-records`` on commit b30ffc9 (extracted core, schematic
leaves), the runs that wrote
``model/parameters/tt_1v80_27C.txt`` and the curves below. Voltages at GRAD
unless the name says otherwise.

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
     - 0.633
     - 0.636
     - 0.593
   * - swing I_tail T_int / C_int
     - 361 mV
     - 325 mV
     - 424 mV
   * - V_0 at INT, H / V
     - +0.49 / +0.46 mV
     - -0.47 / -0.48 mV
     - +1.87 / +1.78 mV
   * - largest residual of the law
     - 2.6 mV
     - 2.2 mV
     - 5.5 mV
   * - hold pedestal P, H / V
     - -1.42 / -1.49 mV
     - -0.15 / -0.12 mV
     - -2.06 / -2.08 mV
   * - hold gain g
     - 0.990
     - 0.989
     - 0.996
   * - small-signal gain G
     - 4.38
     - 4.34
     - 4.23
   * - trim step, referred
     - 0.98 mV
     - 0.69 mV
     - 1.37 mV
   * - droop in hold
     - 0.41 mV/ms
     - 0.55 mV/ms
     - 0.08 mV/ms
   * - VDD to GRAD at 1 MHz, sampling, and its phase
     - -30.5 dB, +31 deg
     - -31.4 dB, +33 deg
     - -29.5 dB, +27 deg
   * - VDD to GRAD at 1 MHz, holding
     - -37.4 dB
     - -37.7 dB
     - -36.7 dB
   * - window edges hh / hl / vh / vl
     - -0.06 / +1.06 / -0.06 / +1.06 mV
     - -0.06 / +1.44 / -0.19 / +1.44 mV
     - -0.06 / +0.81 / -0.06 / +0.69 mV
   * - agreement (row model_agreement, limit 1)
     - 0.30
     - 0.26
     - 0.49
   * - agreement after a long idle (row model_agreement_idle, limit 1)
     - 0.45
     - 0.46
     - 0.88

GRAD - VMID at zero gradient, V after H at 4:1, 10:1 and 1:10 included, stays
within 0.4 mV of the model at every corner. In the idle deck the worst point is
GRAD_H at 1:1 and 200 pA at ff, 0.7 mV against the model's -0.2 mV (0.88 of its
1 mV allowance), where the whole-cell deck's frames read 0.0 mV. In analysis runs
of that frame on commit b30ffc9 (extracted core, a copy of the idle deck that
repeats it 20 us and 1 ms after the first), GRAD_H read 0.68 mV from the DC state,
0.33 mV 20 us after a frame and 0.49 mV 1 ms after one, and GRAD_V moved by
0.14 mV over the same idle times.

The worst points lie at 5 nA, where the receptors' slope is steeper than the
single slope of the fit, so the model falls short of the cell at 2:1 and 4:1
(at ff 219.6 mV from the model against 231.0 mV from the cell at 4:1, 5 %), and
at ff after H at 1:10, where the cell gives -300.3 mV against the model's
-313.7 mV (4 %). The droop here is read over 100 us at the held levels of the
last frame, so it is not the worst over the held range that the droop row
takes. The trim step runs from 0.69 to 1.37 mV over the corners against the
1 mV of the plan.

The first records of this bench gave window edges at ss that moved by several
millivolts from one run to the next (hh +0.31 and then +4.94 mV). The
comparators there fire about 165 ns after the strobe, after the 150 ns of fine
steps that the edge deck then had, so a decision could fall on a long step.
Each decision now checks that FIRE fell inside its fine steps, or the bench
fails.

The held gradient against the PR difference, with the model over the points
of both transistor runs (``doc/gradient.png``), and PR against photocurrent
(``doc/receptor.png``), both made by ``scripts/datasheet_plots.py`` from the
runs of ``make model-records``:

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
     - 0.19 mV
     - 0.18 mV
     - 0.22 mV
   * - transistors, 20 mV peak (ripple row, CI run of b30ffc9)
     - 0.397 mV
     - 0.235 mV
     - 0.322 mV
   * - model, 100 mV peak
     - 0.96 mV
     - 0.89 mV
     - 1.11 mV
   * - transistors, 100 mV peak (stretch row, CI run of b30ffc9)
     - 0.724 mV
     - 0.590 mV
     - 0.682 mV

The model's figures are from the ``make model-records`` run on commit b30ffc9.

The model's transfer is linear and takes all of its supply feedthrough from
the hold. With 100 mV it reads 33 to 62 % above the transistors. With 20 mV it
reads about half the transistors' figure at tt and 25 and 31 % below it at ss
and ff,
because the ripple bench now catches the start of the comparators' tracking at
every phase, where at tt the kick on GRAD takes one sign or the other with the
phase of the supply, about 1 mV at GRAD whatever the ripple's size; the model
has no such term. Its curve
(``doc/ripple.png``) shows where the worst phase lies: a frame whose sine
starts near 70 or 250 degrees.

.. image:: ripple.png

Planted fault
-------------

``tests/faults/integration_capacitor_side.patch`` types one side of the
integration capacitor in the core's size table as 2.22 um in place of
22.2 um, so Magic draws C_int at a tenth of its area. The small-signal gain G
that the bench measures rises from about 4.3 to 23 to 25, the held gradients
reach the ends of their range at 4:1, and the fitted law bends to follow them
(kappa 1.6 to 2.0 where it was 0.59 to 0.64, at the end of its range at ss).
Its ``[[fault]]`` rebuilds the layout and runs model_agreement at every
corner:

.. list-table::
   :header-rows: 1

   * - corner
     - agreement without the slip
     - agreement with the slip
   * - tt_1v80_27C
     - 0.30
     - 10.5
   * - ss_1v62_0C
     - 0.26
     - 8.12
   * - ff_1v98_70C
     - 0.49
     - 17.1

Both columns come from the clean-clone CI run of commit b30ffc9: the sign-off
rows, and the fault check's run of model_agreement on a copy of the project
with the patch applied and the layout rebuilt. In the fault run of commit
3ca1281 (168 s on two cores for the three corners) the worst points were the
zero-gradient frames at 1 nA and 5 nA, which followed a frame at 4:1 and read up
to 17.8 mV from the model (H at ff), the frames at 2:1, where the cell ran above
the bent law by up to 20 %, and H at 10:1 in frames 13 to 15, where it ran up to
18 % below it.

It replaces a slip in the bias leaf, one stack of the reference diode's three,
which triples every current copied from NBIAS. That slip failed at ss alone
(1.84 in the sign-off run of 96c3477). On the bench as it is now it gave 0.66
at tt, and a reference diode at L = 16 um in place of 4 um, four times the
currents, gave 0.97 at ff. The tanh fit, with kappa and the swing free, follows
such a gain as long as the held gradients stay in their range. The
photoreceptor's feedback transistor drawn as an lvt device lowered PR by
0.11 V at ff and gave 0.61 there.

Parameter files
---------------

Each run of the bench writes its figures twice: ``parameters.txt`` in its run
folder, and ``build/model/parameters/CORNER.txt`` under the project's root,
where a failed run leaves none. The sequencer bench (``doc/sequencer.rst``)
runs the model with the figures at typical from
``model/parameters/tt_1v80_27C.txt``, which ``make model-records`` writes,
because ``signoff`` runs its benches side by side and the sequencer bench
cannot wait for the model bench. ``tclsh scripts/sequencer.tcl -parameters
FILE`` runs it on another file.

``make parameter-check`` (``scripts/parameter_check.tcl``) follows a sign-off
run. It fails when the built file at typical is missing, garbled, from
another corner or short of a figure. It then runs the model over the
whole-cell patterns once on the committed figures and once on the built ones
and holds the two to the agreement metric of model_agreement, the built ones
standing where the transistors stand, with a limit of 1. Last it runs the
sequencer bench on the built figures, which must give no failure.

Against the committed figures of the bench before the damping, the built
figures stood at 0.82 on that metric, mostly from the pedestals that the
damping moved. ``make model-records`` then wrote the committed copy again, and
the check gives 0 with no sequencer failure.
