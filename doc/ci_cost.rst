CI cost
=======

``make test`` signs off both configurations, checks the committed model
figures against the ones the sign-off run has just made, and runs the script
tests. Almost all of its CPU time goes into ngspice runs, one thread each,
which signoff starts side by side up to the machine's core count. CI stops
after two hours and a machine may have only 2 cores, so make test must stay
within 200 CPU minutes. ``.ci/run`` prints the wall and CPU time of make test
on every run.

Every bench is costed before it is added. ``make bench-cost`` (``tclsh
scripts/bench_cost.tcl``) runs each bench of ``signoff/bobgrad.toml`` through
``signoff sim`` over every run that its rows need (each corner, each value of
``at``, each mismatch sample) and takes the user and system time of that
command and its children. One bench alone is costed with ``tclsh
scripts/bench_cost.tcl signoff/bobgrad.toml NAME``. A planted fault reruns its
row at every corner, so it costs what its bench costs over that row.

Bench costs
-----------

All columns were measured on the same machine (8 cores of a shared AMD EPYC
host, four benches at a time). Before is commit 887ef16, with the cost script
copied into a clone of it, since the target did not exist then. After is
``make bench-cost`` on commit 4bda856 (two runs each), and Now is ``make
bench-cost`` on commit b30ffc9 (one run), with the array's switching loads,
the model bench's idle deck and the power bench's finer steps.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 12 12 12 12 12

   * - Bench
     - Runs
     - Before, s a run
     - Before, CPU min
     - After, s a run
     - After, CPU min
     - Now, s a run
     - Now, CPU min
   * - frame
     - 10
     - 301
     - 50.2
     - 163
     - 27.1
     - 143
     - 23.8
   * - trim
     - 30
     - 81
     - 40.6
     - 30
     - 15.0
     - 26
     - 13.1
   * - offset
     - 30
     - 54
     - 26.9
     - 19
     - 9.5
     - 16
     - 8.2
   * - ripple
     - 6
     - 310
     - 31.0
     - 73
     - 7.3
     - 56
     - 5.6
   * - saliency
     - 3
     - 160
     - 8.0
     - 131
     - 6.5
     - 128
     - 6.4
   * - model
     - 3
     - 288
     - 14.4
     - 120
     - 6.0
     - 137
     - 6.8
   * - flow
     - 1
     - 124
     - 2.1
     - 90
     - 1.5
     - 82
     - 1.4
   * - power
     - 1
     - 58
     - 1.0
     - 19
     - 0.3
     - 57
     - 1.0
   * - hold_loop, hold, step, receptor_loop, sequencer
     - 16
     - 
     - 1.3
     - 
     - 1.0
     - 
     - 0.8
   * - all benches
     - 100
     - 
     - 175.3
     - 
     - 74.2
     - 
     - 66.9

The Now column is no higher than After for the benches of the whole cell,
although each of their receptor outputs now carries 21 to 28 more transistors.
CPU seconds on this host move by tens of percent with the load beside a run,
and the Now run had no other work beside it, so the columns bound the cost of
the loads only loosely. The model bench's idle deck and the power bench's
steps add about 0.8 and 0.7 CPU minutes.

The planted model fault reruns the model bench at every corner, about
6 CPU minutes now against 14 before (24 in the CI of 887ef16). The other
planted faults rerun short rows (receptor_loop, the sequencer bench, and LVS of
the drawn core) and cost under a CPU minute together. Building the netlists and
the layout, the drawn core's configuration, the parameter check and the script
tests add about 2 CPU minutes.

make test as a whole took 72.6 CPU minutes and 735 s on 8 cores in the
clean-clone CI run of commit cfdc13b (83.3 and 792 s for commit 5c0b3da, beside
other work), against 194.5 CPU minutes and 3018 s for commit 887ef16 on the
same machine, that run sharing its cores with other work too. The model
bench's whole-cell deck has since gained three frames (633 us simulated
where it had 513), and the clean-clone CI run of commit 3ca1281 took
85.0 CPU minutes and 843 s; ``make bench-cost`` was not run again for it.
Since then the model bench has gained its idle deck, every receptor output in
the benches carries the array's switching load (112 more transistors in a
whole-cell deck), and the power bench steps by at most 20 ns. The clean-clone
CI run of commit b30ffc9 took 69.0 CPU minutes and 680 s, and the same make
test in the working tree just before it 70.3 CPU minutes and 679 s.
The CI that reported 3793 s and about 370 CPU minutes for 887ef16 counted 1.6
to 2.2 times this machine's CPU time for the same benches (frame 108, trim 82,
ripple 57, offset 52, model 23, saliency 13 CPU minutes there), about 1.96 over
those six, so the same factor puts make test at about 140 to 165 CPU minutes
there.

Where the time went
-------------------

- The frame bench keeps the sequencer in d_cosim. Its clock now runs
  throughout, every frame starts a whole number of clock periods after the one
  before, and the fine steps over each strobe shrink from 160 to 60 ns. ngspice
  no longer tightens trtol for the whole circuit because of the XSPICE bridges.
  Frames at 1 nA and above follow each other every 25 us, at 100 pA every
  50 us.
- The offset, trim, ripple and power benches take their control lines from the
  frame table (``benches/frame_table.inc``), start at their operating point,
  and space their frames by the photoreceptors' settling (25 us, 20 us for the
  ripple frames).
- The ripple bench steps short only from the H sample edge to the strobe of
  frames 2 to 10.
- The model bench runs two decks at a time, bisects the edges of both axes
  together and shortens its whole-cell frames.
- The saliency bench grew, because its pair inputs now come from real
  photoreceptors with their bias leaves and it settles on two frames.

The CPU seconds of one run on this machine spread by up to 40 % with what runs
beside it, since its cores are shared: the frame bench took 19.5 CPU minutes
in a run beside one other bench and 27.1 beside three.
