Sequencer flow
==============

The sequencer (``rtl/bobgrad_sequencer.sv``) is taken from RTL to GDS by the
stock OpenROAD flow on sky130hd, with our own settings in ``flow/config.mk`` and
constraints in ``flow/constraint.sdc``. ``make flow`` and the ``flow`` bench of
``signoff/bobgrad.toml`` both run ``tclsh scripts/flow.tcl`` from the project's
root. The script starts the flow afresh in ``build/flow`` on two cores, then
times the routed design at the slow and the fast corner and counts its
violations, and prints the figures that the specification's flow rows judge.

Flow settings
-------------

Yosys reads the SystemVerilog through its built-in slang front end. The die is
fixed at 60 by 60 um with a core of about 49 by 49 um, which leaves room for
the power stripes and the ten pins, and placement aims at 45 % density.

The flow repairs timing at two corners at once (``CORNERS = slow fast``). We
use the kit's views nearest the specification's corners: ss at 1.60 V and
-40 C for slow, and ff at 1.95 V and -40 C for fast. At 1.60 V the ss view at
-40 C was slower than the one at 100 C, and at 1.95 V the ff view at -40 C left
less hold slack than the one at 100 C. The kit has no ff view at 1.98 V, so the hold slack
at the specification's fast corner may be slightly smaller than ours. A hold margin of
0.1 ns (``HOLD_SLACK_MARGIN``) covers the 5 % derate that our own timing adds
after the flow.

The flop that holds ``clear`` high is fed a constant, so synthesis adds a tie
cell (``conb_1``). A tie cell beside some cells breaks npc.2, which the router
does not check, so ``flow/padding.tcl`` keeps one site free on each side of it
before every legalisation. The flow's own timing repair after the clock tree
is kept, since the constraints do not depend on the tree's latency.

Constraints
-----------

``clk`` is a real 1 MHz clock (1000 ns) with 0.25 ns of setup and 0.1 ns of
hold uncertainty. Every input is driven by a ``buf_2``.

The seven array lines (``axis``, ``integrate``, ``reset``, ``sample_h``,
``sample_v``, ``strobe``, ``clear``) each carry 50 fF, the drivers' inverters
along one edge of the array with their wire. Their output delay is 100 ns, so
every line must settle within the first tenth of the period, and 0 ns for hold.

``shutter`` and ``rst_n`` have no clock relation. ``shutter`` enters through the
two-flop synchroniser, and ``rst_n`` sets and clears the flops at any time.
Each is bounded by a 10 ns ``set_max_delay -ignore_clock_latency`` to its flops,
and its hold and removal checks are removed by ``set_false_path -hold``. The
release of ``rst_n`` is not synchronised. While ``shutter`` is low, every flop
but the one of ``clear`` has its reset value at its input, so a late release
can only move the fall of ``clear`` by one cycle.

Timing and checks
-----------------

After the flow, ``flow/timing.tcl`` runs once for each corner, with only that
corner's Liberty loaded. It extracts the routed design with OpenRCX and the
kit's rules (``max.calibre`` at slow, ``min.calibre`` at fast), reads the
committed SDC with propagated clocks, and applies a 5 % derate early and late
on cell and net delays. It stops if ``check_setup`` reports anything, such as
an unconstrained endpoint, and then reports the worst setup and hold slack.

``flow/checks.tcl`` counts the other violations on the final ODB: antenna nets
(``check_antennas``), placement failures (``check_placement``), unrouted nets
(``design_is_routed``) and open nets, which are drivers whose extracted network
reaches only some of their loads. The detailed-route violations are counted from
the flow's final route report. ``violations`` is the sum of these five numbers.
A missing report, an unparsed line or a failed tool stops the script with a
message, and the readers in ``scripts/flow_reports.tcl`` are tested in
``tests/flow.test``.

Results
-------

The table comes from ``signoff sim signoff/bobgrad.toml flow --corner
tt_1v80_27C`` at commit daa7f2c, on the routed layout with extracted
parasitics. The bench took 133 s of wall time, 137 s of it in the flow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, fill and taps excluded
     - 70 (16 flops, 4 clock tree cells, 11 repair buffers)
   * - Cell area, taps included
     - 827 um2 (34 % of the core)
   * - Detailed-route violations
     - 0
   * - Antenna nets, placement failures, unrouted nets, open nets
     - 0, 0, 0, 0
   * - Setup slack, slow / fast
     - 9.27 / 9.79 ns
   * - Hold slack, slow / fast
     - 0.617 / 0.113 ns

The worst setup slack is on the 10 ns bound of ``shutter`` into the
synchroniser. Paths timed against the clock keep about 897 ns at the slow
corner. The worst hold slack is between the synchroniser's flops at the fast
corner.

The flow's own DRC and LVS in KLayout were not run, and neither were
Magic's full rules on its GDS, so npc.2 beside the tie cell is avoided by the
padding but not checked.
