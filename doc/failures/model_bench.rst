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
