Photoreceptor design failures
=============================

Load longer than any model bin
------------------------------

The load was first drawn as one pfet_01v8 of 0.5 by 32 um. ngspice stopped with
"could not find a valid modelname", because no pfet_01v8 bin is longer than
20 um. The load is now two devices of 0.5 by 16 um in series, which keep the
same W/L and gate area.

PR too high at the slow corner
------------------------------

With the feedback and amplifier devices at W = 2, L = 8 um, PR sat at 0.94 to
1.11 V at typical and would have passed 1.2 V at ss, 1.62 V and 0 C. We widened
both devices at the same 16 um2 (feedback 4 by 4 um, amplifier 6 by 2.7 um).
PR now spans 0.91 to 1.06 V at ss and 0.64 to 0.83 V at ff over 100 pA to
10 nA.

Phase margin at high light
--------------------------

The loop is weakest at 10 nA, not at 100 pA. At 10 nA the pole at PD moves up
to the crossover near 500 kHz, and with C_f at 8 to 18 fF the margin was 54 to 58
degrees. C_f of 3.7 by 3.7 um (about 30 fF) gives 60 to 62 degrees at 10 nA and
89 to 90 degrees at 100 pA over the three corners.

Loop gain from a replica
------------------------

The first loop bench took gm from a second receptor whose PD and PR were forced
to the operating point of the first. Under mismatch the two gm values differ by
a few percent, and because T = gm v(pd) / (1 - gm v(pd)) divides by a small
number at low frequency, the low-frequency loop gain spread from 22 to 86 dB.
The bench now reads gm of the amplifier under test at its own operating point,
and the loop gain is 41.8 to 42.0 dB over 30 mismatch samples.
