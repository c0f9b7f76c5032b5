Testbench failures
==================

Co-simulated clock made every run slow
--------------------------------------

The first frame bench ran the sequencer from a free-running 1 MHz analog clock.
Every clock edge is a breakpoint, and ngspice needs about fifteen short steps to
grow its step again after each one, so a quiet microsecond cost thirty steps and
the frame run took about fifteen minutes. The bench clock now runs only in bursts
around reset and around each frame (the RUN input of the sequencer include), and
drops to 1 Hz in between. The frame run at typical now takes a few minutes.

Clock made inside Icarus asked it to go back in time
----------------------------------------------------

A clock made by a delay loop inside the Verilog is invisible to ngspice until
Icarus reports an output. When the analog step that contains such an output is
rejected, ngspice retries at an earlier time, which Icarus cannot reach, and the
co-simulation shim prints "time reversal" errors at the falls of RESET. The clock
is now an XSPICE oscillator gated by RUN, ramped into an analog edge by a bridge,
so ngspice steps finely across each edge and no reversal has been seen since.

Power-up stall at 2.5 nA
------------------------

With the photocurrent present from time zero and VDD ramping from 0 V, the
photodiode node went 0.27 V below ground while the feedback device was still
off, and at 2.5 nA the time step collapsed near VDD = 0.22 V, so the run never
finished. The bench photocurrents now rise with the supply over the first 5 us.

A second transient could not restart Icarus
-------------------------------------------

The first ripple bench ran the rippled and the quiet case as two transients
with a reset between them. The co-simulated sequencer cannot be started twice
in one ngspice session, so the second run had no control lines and no gain.
The ripple bench now runs one transient whose sine starts after a quiet
reference frame, and the trim bench changes its code at stops of a single
transient.

Ripple windows took in the comparator kick
------------------------------------------

The first ripple windows ran to the fall of STROBE and so counted the kick of
the comparators on GRAD, which gave 74 mV referred whatever the ripple
amplitude. The windows now end at the rise of STROBE, where the decision is
taken, and the figure is 0.3 to 0.4 mV.

Comparisons in let were read as file redirection
------------------------------------------------

In the trim bench, `let sign_h = code_h < 0` wrote a file named 0 and left the
vector undefined, so the trim code never reached the pins. Comparisons in
`let` now use `lt`, `gt`, `le` and `ge`.

Run script faults
-----------------

The run script first started ngspice outside the run folder, left out the kit's
corner parameters (corner_factor and its kind), matched its own co-simulation
link as a path a second time, and read the deliberate stop of the frame
transient as an error. Each was mended, and `make sim BENCH=frame
CORNER=tt_1v80_27C` now prints the same figures as the sign-off run.

Firing edges outside their fine steps
-------------------------------------

The frame bench places its fine steps from the firing edges of frames 0 and 1,
because the burst clock puts alternate frames at two phases 0.5 us apart. The
edges also wander by up to 36 ns from frame to frame within one phase. With
100 ns of fine steps starting 40 ns ahead of the expected edge, frame 7 at
sf, 1.62 V and 0 C fired 36 ns early, 3.6 ns before its window, and was
counted as a wrong decision although SAL was right. The window now starts
70 ns ahead and spans 160 ns.
