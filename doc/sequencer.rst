Sequencer
=========

The sequencer sits in the array periphery and drives the control lines of
every pixel from a 1 MHz clock. Each rising edge of SHUTTER starts one frame
of 17 clock cycles. SHUTTER is brought into the clock domain by two flops, and
the frame table is decoded from a cycle counter into flops, so every line
moves on a rising clock edge. When SHUTTER rises away from a clock edge, cycle
0 starts on the third rising edge after it. Between frames every line is low.

The frame follows the table in section "Frame timing" of "bobgrad
architecture".
Each axis integrates from the fall of RESET to the fall of INTEGRATE, which
is exactly four clock periods, so the gain does not depend on the
sample-and-hold bandwidth.

.. list-table::
   :header-rows: 1

   * - cycle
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

RST_N resets every flop at once. While it is low every frame line is low and
CLEAR is high, which clears the salient latch of every pixel. CLEAR falls on
the first rising clock edge after RST_N is released.

Self-checking bench
-------------------

``rtl/tb/bobgrad_sequencer_tb.sv`` drives the sequencer with a 1 MHz clock,
RST_N and SHUTTER pulses, and lets its lines drive one real-number pixel model.
The model's four neighbour PRs come from four receptor models, each fed with a
photocurrent from the bench. The threshold is VTH = VMID + 20 mV times G, where
the bench takes G = int_rate T_int kappa / (2 U_T) times hold_gain from the
model's own parameters, with T_int = 4 us. VMID is 1.1 V.

The bench runs 18 frames: six patterns at 100 pA, 1 nA and 2.5 nA on the dim
side, with the bright side at four times that. Each group of six ends with a
CLEAR (RST_N low for two cycles), and the frame before each CLEAR sets SAL, so
a CLEAR that does nothing is seen.

.. list-table::
   :header-rows: 1

   * - pattern
     - bright neighbours
     - expected SAL
   * - horizontal alone
     - right
     - 0
   * - both axes
     - right and up
     - 1
   * - vertical alone
     - up
     - 0
   * - both axes reversed
     - left and down
     - 1
   * - uniform
     - none
     - 0
   * - opposite signs
     - right and down
     - 1

The bench keeps its own copy of the frame table (``rtl/tb/bobgrad_frame_table.sv``)
and knows when each frame must start, so a frame that starts late, early or
never still meets every check. In the middle of every clock cycle it compares
each of the six frame lines with the table (low between frames), CLEAR with
RST_N, and SAL with the bit of the last STROBE (low after CLEAR). It also times
every integration from the fall of RESET to the fall of INTEGRATE against four
periods, counts two integrations in every frame, and fails any move of a frame
line outside its frame or away from a rising clock edge. Each failed check
prints one line that starts with FAIL, and the bench ends with ``checks = M``
and ``failures = N``.

Reset test
----------

``rtl/tb/bobgrad_sequencer_reset_tb.sv`` runs the sequencer alone. It powers
up with every input driven and RST_N low from time 0, and checks all seven
outputs for x and z 1 ps after time 0, every 125 ns after that, and at every
change of an output. We expect the asynchronous reset to act at time 0, so a
reset that waits for a clock edge fails here. Then it releases RST_N at ten
phases after a rising clock edge: 0 (on the edge itself), 1 ps, 125, 250, 375,
500, 625, 750 and 875 ns, and 999.999 ns (1 ps before the next edge). After
each release the lines must stay idle for four cycles and then run one whole
frame as in the table. A release on the edge itself may let CLEAR fall on that
edge or the next one, and the test accepts either. Each round ends by starting
a second frame and pulling RST_N low in its cycle 0 to 9, at an offset that
changes from round to round, and every line must be idle with CLEAR high 1 ps
later.

The test runs the RTL and not a gate netlist. An unknown value held in a flop
that never reaches an output, for example in the synchroniser, is not seen,
because a Verilog ``if`` on x takes the else branch.

Running
-------

``tclsh scripts/sequencer.tcl`` (or ``make sequencer``) compiles both benches
with ``iverilog -g2012``, runs them with ``vvp`` in ``$SIGNOFF_DIR`` or else in
``build/sequencer``, and prints the checks and failures of each bench followed
by their sum as ``failures = N``. A compile error, a non-zero exit of
``vvp``, a stop by ``$fatal`` or ``$error``, a missing or garbled summary line,
or a failure count that differs from the number of FAIL lines makes it exit
non-zero. ``signoff/bobgrad.toml`` runs it as the command bench
``sequencer``, which holds the row sequencer_failures at zero. The benches do
not depend on the transistor corners, so the row is judged at typical only.

The planted fault ``tests/faults/integration_short.patch`` makes INTEGRATE fall
one cycle early on both axes, so each axis integrates for three periods.

Results
-------

Both benches were first run on commit 1f191ab by ``signoff sim
signoff/bobgrad.toml sequencer --corner tt_1v80_27C`` (the corner only names
the run, since the benches do not depend on it), with provisional figures in
``model/parameters/tt_1v80_27C.txt``. That file now holds the model's figures
at typical that ``make model-records`` writes from the model bench on the
extracted core (commit b30ffc9). With them G is 4.38, so VTH, VMID plus 20 mV
times G, is 1.1875 V, and the sequencer bench of that commit's sign-off run gave
the same checks and no failure. The SAL checks come from the real-number model, not from transistors.

.. list-table::
   :header-rows: 1

   * - bench
     - checks
     - failures
     - with the planted fault
   * - self-checking bench
     - 4010
     - 0
     - 72
   * - reset test
     - 3825
     - 0
     - 24
   * - sum, which the row sequencer_failures holds at 0
     -
     - 0
     - 96

The failures with the planted fault come from ``tclsh scripts/sequencer.tcl``
in a copy of commit 1f191ab with the patch applied and ``make rtl`` run. They
are the frame table at cycles 5 and 13 and the integration time of 3 us in
every frame, and the frame table in the reset test. Every SAL check still
passes under the fault, because three periods still hold a 4:1 pattern about
177 mV from VMID in the model, so the fault is caught by the table and the
integration time and not by the salient bit.
