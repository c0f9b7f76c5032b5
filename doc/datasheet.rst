bobgrad pixel cell, datasheet
=============================

bobgrad is a feature-detector pixel for SKY130 at 1.8 V. Each pixel turns its
photocurrent into a log voltage (PR), takes the horizontal and vertical
differences of its four neighbours' PR on one shared difference circuit, holds
both gradients (GRAD_H, GRAD_V) on two sample-and-holds, and raises a salient
bit (SAL) when both gradient magnitudes exceed a threshold. That is the
Orthogonal Gradient Detector, so a corner is found in the pixel and the raw
frame need not leave the die. A frame sequencer in the array periphery drives
the control lines of every pixel from a 1 MHz clock.

Unless a line says otherwise, the figures come from the clean-clone CI run of
commit b30ffc9, in which ``signoff run`` ended SIGNOFF PASS on
``signoff/bobgrad.toml`` and on ``signoff/core.toml``. In every bench that
holds them, the difference circuit and both sample-and-holds are their netlist
extracted from the layout, and the photoreceptor, bias, drivers and saliency
leaves are schematics. Model figures come from the model bench of the same run
(``doc/model.rst``).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -
   * - PD
     - inout
     - 0.39 to 0.49 V at 1 nA
     - photodiode cathode (sky130_fd_pr__photodiode, 10 by 10 um)
   * - PR
     - out
     - 0.64 to 1.06 V
     - log intensity, drives the four neighbours' pairs
   * - PR_LEFT, PR_RIGHT, PR_UP, PR_DOWN
     - in
     - as PR
     - the neighbours' PR
   * - IREF
     - in
     - 100 nA
     - bias reference, sunk by the cell
   * - VMID
     - in
     - 1.10 V
     - reset level of the integrator and zero of both gradients
   * - VTH
     - in
     - VMID + 20 mV times G
     - threshold of the window comparators
   * - AXIS
     - in
     - logic
     - 0 selects the left-right pair (GRAD_H), 1 the up-down pair (GRAD_V)
   * - INTEGRATE, RESET, SAMPLE_H, SAMPLE_V, STROBE, CLEAR
     - in
     - logic
     - control lines from the sequencer
   * - TRIM_H4 to TRIM_H0, TRIM_V4 to TRIM_V0
     - in
     - logic
     - offset trim of each axis, bit 4 the sign, bits 3 to 0 the magnitude
   * - GRAD_H, GRAD_V
     - out
     - 0.8 to 1.4 V
     - held gradients
   * - SAL
     - out
     - logic
     - salient bit, valid from STROBE to the next STROBE, low after CLEAR

The sequencer (``rtl/bobgrad_sequencer.sv``) has the inputs ``clk`` (1 MHz),
``shutter`` (asynchronous, a frame on each rising edge) and ``rst_n``
(asynchronous, active low), and drives ``axis``, ``integrate``, ``reset``,
``sample_h``, ``sample_v``, ``strobe`` and ``clear``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - photocurrent
     - 100 pA to 10 nA
   * - IREF
     - 100 nA
   * - VMID
     - 1.10 V
   * - clock
     - 1 MHz
   * - frame rate
     - up to 1 kHz (a held gradient lasts up to 1 ms)

Frame timing
------------

Each rising edge of SHUTTER starts one frame of 17 clock cycles. H integrates
in cycles 2 to 5 and is held from cycle 7, V integrates in cycles 10 to 13 and
is held from cycle 15, and STROBE decides in cycle 16. Each integration lasts
exactly four clock periods, from the fall of RESET to the fall of INTEGRATE.

.. list-table::
   :header-rows: 1

   * - cycles
     - AXIS
     - RESET
     - INTEGRATE
     - SAMPLE_H
     - SAMPLE_V
     - STROBE
   * - 0 to 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 2 to 5
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 6
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 8 to 9
     - 1
     - 1
     - 1
     - 0
     - 1
     - 0
   * - 10 to 13
     - 1
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 14
     - 1
     - 0
     - 0
     - 0
     - 1
     - 0
   * - 15
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 16
     - 1
     - 0
     - 0
     - 0
     - 0
     - 1

The first frame after power-up starts with every hold node at VSS and is not
valid, so the array discards it.

Transfer
--------

PR follows the log of the photocurrent, about 33 to 42 mV per e-fold, and the
held gradient follows the tanh law of a weak-inversion pair::

    GRAD - VMID = P + g (V_0 + (I_tail T_int / C_int) tanh(kappa dPR / 2 U_T))

A 4:1 photocurrent ratio gives a PR difference of 43 to 47 mV at ss, 48 to
51 mV at tt and 53 to 59 mV at ff (200 pA to 5 nA, model bench), and moves
GRAD by 168 to 231 mV over the corners. The small-signal gain G is 4.2 to 4.4.
To set the threshold at 20 mV of PR difference, VTH is VMID plus 20 mV times
G, with G measured at the array's own corner from a PR difference of 5 mV or
less. Each trim step moves the gradient by 0.69 to 1.37 mV referred to the PR
difference.

.. list-table::
   :header-rows: 1

   * - figure (model bench, extracted core)
     - tt, 1.80 V, 27 C
     - ss, 1.62 V, 0 C
     - ff, 1.98 V, 70 C
   * - PR at 1 nA, log slope
     - 0.880 V, 36.5 mV
     - 0.986 V, 33.2 mV
     - 0.731 V, 41.7 mV
   * - swing I_tail T_int / C_int, kappa
     - 361 mV, 0.634
     - 325 mV, 0.636
     - 424 mV, 0.592
   * - hold pedestal P at GRAD, H / V
     - -1.43 / -1.50 mV
     - -0.13 / -0.12 mV
     - -2.06 / -2.09 mV
   * - small-signal gain G (fit)
     - 4.38
     - 4.35
     - 4.23

Results
-------

Each limit is the specification's. "Extracted" means the extracted core with
schematic leaves around it, as described above.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
     - from
   * - wrong salient bits over the frame patterns, 100 pA / 1 nA / 2.5 nA
     - 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - extracted, frame bench
   * - wrong decisions 3 mV either side of the threshold
     - 0 (own row)
     - 0
     - 0
     - 0
     - extracted, saliency bench
   * - held shift under a 20 mV, 1 MHz supply sine, referred
     - 1 mV
     - 0.397 mV
     - 0.235 mV
     - 0.322 mV
     - extracted, ripple bench
   * - the same with 100 mV (stretch)
     - 1 mV
     - 0.724 mV
     - 0.590 mV
     - 0.682 mV
     - extracted, ripple bench
   * - gradient offset sigma before trim, H / V
     - 4 mV
     - 2.94 / 3.78 mV
     -
     -
     - extracted, offset bench, 30 seeds
   * - gradient offset sigma after trim, H / V (stretch)
     - 1 mV
     - 0.34 / 0.41 mV
     -
     -
     - extracted, trim bench, 30 seeds
   * - settling after a one-decade fall to 100 pA
     - 500 us
     - 22.4 us
     - 23.1 us
     - 21.2 us
     - schematic, step bench
   * - droop over 1 ms at 70 C, over the held range
     - 2 mV
     - 0.52 mV
     - 0.36 mV
     - 0.66 mV
     - extracted, hold bench
   * - supply current with IREF, 1 nA, 1 kHz frames
     - 2.2 uA
     - 1.350 uA
     -
     -
     - extracted, power bench
   * - photoreceptor phase margin, 100 pA / 10 nA
     - 45 deg
     - 89.6 / 60.9 deg
     - 89.8 / 62.1 deg
     - 89.2 / 60.0 deg
     - schematic, receptor_loop bench
   * - sample-and-hold phase margin
     - 45 deg
     - 73.5 deg
     - 75.4 deg
     - 71.6 deg
     - extracted, hold_loop bench
   * - model agreement on GRAD - VMID
     - 1
     - 0.30
     - 0.26
     - 0.49
     - model against extracted, model bench
   * - the same over frames after a long idle, in the array's switching load
     - 1 (own row)
     - 0.45
     - 0.46
     - 0.88
     - model against extracted, model bench
   * - sequencer bench and reset test failures
     - 0
     - 0
     -
     -
     - RTL in Icarus (``doc/sequencer.rst``)
   * - flow violations, worst setup / hold slack at slow and fast
     - 0, 0 ns
     - 0, 9.27 / 0.113 ns
     -
     -
     - OpenROAD flow on sky130hd (``doc/flow.rst``)

The offset rows are one draw of 30 samples; over 90, with two more draws by
``signoff sim --seed``, the sigma before trim is 3.10 / 3.74 mV (H / V), and one
draw reached 3.98 mV on V, 0.02 mV under the limit (``doc/error_budget.rst``).

Other figures: the zero-gradient offset V_0 at GRAD is -0.94 / -0.62 /
-0.26 mV (tt / ss / ff, frame bench, extracted), the hold pedestal at GRAD at
70 C, read at the highest held level (1.51, 1.45 and 1.57 V), is 2.10 / 1.80 /
4.77 mV (hold bench, extracted), the decisions 3 mV either side of the
threshold keep at least 1.96 / 1.98 / 2.13 mV referred (saliency bench,
extracted), and the comparators decide 108 / 163 / 82 ns after STROBE
(saliency bench, extracted). The noise of the decision is 0.50 to 0.74 mV
sigma referred at 1 nA and 0.92 mV at ff and 100 pA (``doc/noise.rst``, an
estimate from ``.noise`` on the schematic at commit c9bf5f5, not run again
since).

Curves
------

PR against photocurrent at the three corners, transistors (model_receptor
deck) and the model's log law (``make model-records``):

.. image:: receptor.png

The held gradient against the PR difference, model over the transistor
points of the whole cell and of the difference circuit with its holds
(``make model-records``, extracted core):

.. image:: gradient.png

The held shift under a 1 MHz supply sine against its phase at the start of
the frame, from the model over 36 phases (``make model-records``). With 20 mV
the model reads about half of the ripple bench's figure at tt and 25 and 31 %
below it at ss and ff, and with 100 mV it reads 33 to 62 % above the bench. The
model's transfer is linear and takes all of its supply feedthrough from the
hold (``doc/model.rst``):

.. image:: ripple.png

The drawn core, 46.6 by 57.2 um (``doc/layout.rst``):

.. image:: core_layout.png

Known limits
------------

- The comparator offset sigma is 1.04 to 1.31 mV referred (30 seeds at tt,
  schematic, ``doc/comparator_offset.rst``, run before the park switch was
  removed and not repeated), above the 1 mV that the plan gave it in the
  decision error budget (``doc/error_budget.rst``).
- The trim step is 0.69, 0.98 and 1.37 mV referred at ss, tt and ff (model
  bench), so a trim code found at one corner does not hold at another.
- The core is 57.2 um high, above the 50 um that the pixel pitch gives it in
  the plan.
- Crossed corners were run on the schematic only, and mismatch at typical
  only. At three crossings one frame-bench decision each fell outside its fine
  time steps, with every bit right (``doc/crossed_corners.rst``).
