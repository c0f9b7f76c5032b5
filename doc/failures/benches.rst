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

Ripple phases missed the comparators' kick
------------------------------------------

The ripple bench stepped the sine 1/8 period a frame against the sample edge,
but the burst clock put alternate frames 0.5 us apart, so the comparators began
tracking at phases that were not the ones the bench meant to cover, and the
quiet reference was the first frame after the settling one. Without any sine
that quiet frame still differed from every later frame by 0.8 mV at GRAD at
the start of tracking (cycle 15) and by 0.17 mV on GRAD_V, while all later
frames agreed within 0.01 mV. The ripple bench now takes its control lines
from the frame table, whose frame period is a whole number of microseconds, so
the eight phases are exactly 45 degrees apart at every edge of the frame, and
it settles on two frames before its quiet one. The start of tracking is where
the ripple moves GRAD most (up to 1.7 mV at GRAD at 156 degrees in a
`signoff sim` run at typical), and in the clean-clone CI run of commit 5c0b3da
the 20 mV figure at typical is 0.383 mV referred on the extracted core, against
0.153 mV before (limit 1 mV).

Droop bench held short of the range
-----------------------------------

The hold bench made its held levels by integrating a PR step of 60 mV, which
left GRAD at 0.87 to 1.34 V at ff, so the droop row never saw the ends of the
0.8 to 1.4 V range. A step of 150 mV saturates the pair, but four cycles of
integration still stopped at 0.816 and 1.388 V at ss and 70 C, where
I_tail T_int / C_int is about 290 mV. The level frames of the bench now reset
for one cycle and integrate for five, and its post fails when the held levels
do not reach both ends. In single `signoff sim` runs on the extracted core at
70 C the levels are now 0.712 to 1.509 V at tt, 0.751 to 1.452 V at ss and
0.669 to 1.573 V at ff. The droop stays at 0.51, 0.36 and 0.67 mV, while the
pedestal, read at the highest level, grows to 2.0, 1.7 and 4.7 mV.

Saliency bench took its gain from a frame that had not settled
--------------------------------------------------------------

At ss the first gain frame integrated GRAD_H about 2.2 mV lower than GRAD_V
for the same -2 mV PR difference, while the second frame and every later one
agreed on both axes. G came out at 4.87 on H against 4.30 on V, V_0 on H at
-1.75 mV, and the threshold from their mean about 5 % high. That frame was the
second after the supplies rose. We did not find the node that had not
settled: PBIAS is within 0.1 mV of its final value by then, and the
sequencer's phases are the same in every frame. The gain frames now follow
two settling frames instead of one, which costs 20 us of simulated time. In a
`signoff sim` run at ss on the extracted core the axes then give G of 4.358
and 4.352 and V_0 of -0.56 and -0.65 mV, against 4.36 and -0.66 mV from the
frame bench in the sign-off run of 96c3477, and the smallest decision margin
grows from 0.70 to 2.04 mV.

Saliency bench drove the core from ideal PR sources
---------------------------------------------------

The saliency bench drove each pair input from a source at 0.9 V through
10 kOhm, while the cell's PR sits at 0.64 to 0.83 V at ff and 0.91 to 1.06 V
at ss, and a photoreceptor's output impedance is about 1 MOhm. Each input is
now a neighbour photoreceptor with its own bias leaf, photodiode and array
load at 1 nA, and a source in series adds half the pattern's difference. The
neighbours sit on a supply that is up from the start, so they begin at their
operating point and the run is no longer. The core's pairs load the real
outputs, so the differences at the inputs come out up to 0.6 mV from the
pattern (0.42, 0.31 and 0.57 mV at tt, ss and ff). The bench reads them at
the inputs and judges each decision against what it read. With the extra
devices and the second settling frame, a run takes about 1.9 times the CPU
time it did.

Fine steps took half of the frame run
-------------------------------------

After a breakpoint ngspice cuts its next step to a tenth of the step before,
so each 0.5 ns breakpoint of the fine trains costs about four steps. Over
160 ns a strobe that was about 1450 time points a frame, 14000 of the 28700
of a 1 nA frame run at typical. The trains were that long because the burst
clock put alternate frames 0.5 us apart and let the edges wander by tens of
nanoseconds. The frame bench now runs its clock throughout, every frame starts
a whole number of clock periods after the one before, and FIRE comes within
0.1 ns of the same time after each strobe. The trains cover 60 ns from 20 ns
before the edge that frame 1 shows, and a decision outside 5 to 55 ns of its
train counts as wrong. The same run takes 19760 time points, and about 20 %
less CPU time run beside the old deck.

The trapezoidal rule rang on VMID in the cell benches
-----------------------------------------------------

In the offset bench VMID read 1.09992 V before the strobe of one frame and
1.10093 V before the next, though no current flows into it through its
1 kOhm source then, and the held gradients alternated by about 0.3 mV from
one 200 ns step to the next while the comparators tracked. The trapezoidal
rule rings on a stiff node once its step is much longer than the node's own
time constant, and every reading landed on one side of the ringing or the
other. The model bench had met the same in its decks. Every simulation of
both sign-off configurations now damps the rule a little (``xmu=0.45`` in the
configuration's ngspice options), and VMID reads 1.09999 V in both frames.

XSPICE devices tightened the time steps of the whole circuit
------------------------------------------------------------

Once a circuit holds an XSPICE device, ngspice cuts its truncation tolerance
trtol from 7 to 1 for every node, which the frame and saliency benches paid
for because of the sequencer's bridges and d_cosim. A 1 nA frame run took
69900 Newton iterations for 19700 time points; with trtol kept at 7 (``set
xtrtol=7`` in the configuration's start-up lines) it takes 48000 for 13800,
every decision the same, G within 0.2 % and V_0 within 0.16 mV at GRAD. The
digital edges reach the analog side through ramps whose ends are breakpoints,
and the fine steps over each strobe are breakpoints too, so neither depends
on trtol.

KLU stalled the trim bench
--------------------------

KLU solved the frame bench's time points about 20 % faster, and it came into
the configuration's options with the damping. The trim bench then took from
150 s to over 20 minutes a sample. One sample took 73000 Newton iterations for
3700 time points with KLU alone, against 9500 for 2300 with ngspice's default
solver, and with the damping as well it had not passed the first change of the
trim code after ten minutes. The configuration keeps the default solver.

The damped rule put charge into the power bench
-----------------------------------------------

With the damping in the configuration's options, the clean-clone CI run of
commit 5c0b3da gave a supply current of 1.319 uA against 1.251 uA before,
with the same idle current: one frame's charge had grown from 38 to 107 pC.
The bench takes that charge as the trapezoidal integral of i(vdd), which equals
the charge the devices moved only when the simulation itself steps by the
plain trapezoidal rule; under the damped rule the source current swings from
step to step around each edge and its integral no longer adds up. The power
bench sets ``xmu=0.5`` in its own deck, which the configuration's line before
it gives way to, and reads 1.251 uA again (CI run of commit cfdc13b).

The plain rule rang in the power bench under the switching loads
----------------------------------------------------------------

Once the array's loads switched with AXIS, the sign-off run of the own-tail
circuit gave a supply current of 1.413 uA, where the same circuit with the old
static loads gave 1.357 uA. The idle current was the same in both, 1.246 uA,
and one frame's charge had grown from 48 to 104 pC. Nearly all of the extra
charge fell within 0.9 us after the strobe, where i(vdd) jumped between about
-110 and -30 uA on every time step: a node rang under the plain trapezoidal
rule, because the loads had changed the step sizes there. With steps of at most
50 ns the frame still carried 102 pC; with at most 20 ns, or with xmu at 0.49,
it carried 42 or 41 pC (runs of the bench's own deck at typical, extracted core).
The bench now steps by at most 20 ns, which costs it about 24 CPU seconds, and
reads 1.350 uA.
