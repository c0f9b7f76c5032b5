Model bench
===========

Failures of the model bench's own decks, met while it was built. None of
them is in the circuit, but each one gave figures that looked plausible.

Window edges decided on long steps at ss
----------------------------------------

Cause: the edge deck put 0.5 ns breakpoints over the 150 ns after the strobe,
while the comparators fire about 165 ns after it at ss. A decision there could
fall on a 20 ns step, and the ss edges moved by several millivolts from one
run to the next (hh +0.31 and then +4.94 mV at GRAD).

Fix: the breakpoints cover 300 ns, and each decision measures when FIRE rose;
one outside the breakpoints makes the bench fail. The ss edges now read
-0.06 / +1.31 / -0.19 / +1.31 mV, in line with tt.

PR inputs ran away after the last difference
--------------------------------------------

Cause: the PR differences of the difference deck came from a pwl in a B
source, and ngspice carries such a pwl on along its last segment. After the
last step the difference fell at 0.3 V/us, the trim frame read a PR
difference of -1.28 V, and the 350 us of hold after it showed a false droop
of about 3 mV/ms.

Fix: every pwl in a B source of the model decks ends with a flat segment past
the end of the run.

Droop read while the comparators held GRAD down
-----------------------------------------------

Cause: the first droop figure was taken from the read point of the last frame,
half a cycle before the strobe, while the comparators still track the held
gradients and pull them down by about 1.2 mV. Their release made a rise that
read as 2.7 V/s of droop at tt.

Fix: the droop is read from 10 us after the strobe, once the comparators have
let go, for 350 us (0.40 mV/ms at tt).

Held gradients read on a ringing solution
-----------------------------------------

Cause: while the comparators track, the trapezoidal rule rang from one time
step to the next on GRAD, TRACK and VMID. In the whole-cell deck GRAD
alternated between two levels about 1.5 mV apart at typical, and a reading
taken with ``find ... at=`` fell on either level. Frame 1 of that deck read
-1.78 mV with 60 us between frames and -0.91 mV with 51 us, though nothing
else had changed. In the edge deck VMID stayed 0.56 mV from its source through
the whole tracking at typical, though no current flows into it. The ripple
deck's held gradient carried the same zigzag, which added about 3 % to its
peak-to-peak.

Fix: every simulation of the sign-off configuration damps the trapezoidal
rule (``xmu=0.45`` in its ngspice options); the model bench's decks had it
first. The lines then settle onto their sources, and the
readings of the whole-cell deck move by no more than 0.3 mV when the time
step or the frame spacing changes. The window edges moved by one step of the
bisection (0.125 mV) or less when the damping came in.

Droop read in whole microvolts
------------------------------

Cause: the deck echoed the held levels themselves, and echo keeps six digits,
10 uV at 1.1 V. The droop over 350 us came out as exactly 0.40000 mV/ms at
typical, from changes of 80 and 200 uV. A measure keeps seven digits, so even
the measured levels stop at 1 uV.

Fix: the held levels are measured from 1.1 V, and the deck prints their
changes over the span, which then keep 0.01 uV.

Breakpoints every 1 ns decided the lower comparators at ss
----------------------------------------------------------

Cause: to save time, the edge deck's train of fine steps was tried with a
breakpoint every 1 ns in place of every 0.5 ns. At tt and ff the edges did not
move, but at ss both lower comparators fired even 8 mV short of the threshold,
and edges hl and vl came out at -7.94 mV, the end of the search range.

Fix: the train keeps a breakpoint every 0.5 ns. It is cut short instead, 20 ns
after FIRE, once the first run has shown when FIRE comes.
