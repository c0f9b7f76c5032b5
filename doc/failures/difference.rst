Difference circuit design failures
==================================

Long mirror too slow to leave VDD
---------------------------------

With the mirror load at W 1.8 by L 20 (about 130 fF of gate each), the gate
had to slew down from VDD, where it is parked between integrations, on about
50 nA. It was still moving when RESET fell, and INT ran 12 mV below VMID with
no input at typical. The mirror is now W 1 by L 16, which settles inside the
two reset cycles. The zero-gradient offset at INT is now +0.4 mV at typical.

Trim bit at a bad model bin
---------------------------

A trim unit of W 0.42 by L 2 (two fingers for bit 1) stopped ngspice at the
slow corner with a negative Dsub in its model bin, outside the "hsa"
compatibility mode. The unit is now W 0.5 per finger.

Trim step too large
-------------------

The first trim diode (W 10) gave a step of 1.5 mV referred to the photoreceptor
difference. Widening it to W 15 brought the step to 0.96 mV (code 8 moved GRAD
by 36.5 mV at G = 4.75, typical).

Open: zero-gradient offset at the slow corner
---------------------------------------------

At ss, 1.62 V and 0 C the mirror diode sits at 0.87 V while INT starts at
VMID (1.1 V). The output-side pair device then sees 0.23 V more drain voltage,
and drain-induced barrier lowering in the L 2 pair sinks about 2 nA more from
INT than the mirror returns. INT ends 12.7 mV low with no input (2.4 mV
referred at G = 5.2). A pair of W 4 by L 4 cut this only to 10 mV, so the
pair stays at W 8 by L 2 for its gain. This offset is systematic and within
the trim range, but it is more than the 1 mV that the error budget gives V_0.
