Bias design failures
====================

One net under two port names
----------------------------

IREF and NBIAS are the same node (the reference diode), but an xschem net can
carry only one port label. A short sky130_fd_pr__res_generic_m1 now ties the
IREF port to NBIAS.

Overlapping instances stop the netlister
----------------------------------------

When a reference diode was placed on top of the PBIAS sink, xschem exited with
code 10, an empty log and no netlist. Moving the instances apart fixed it.

Receptor bias mismatch from cell to cell
----------------------------------------

PR moves about 45 mV per e-fold of the amplifier current, so a 1 % error in the
load current moves PR by about 0.45 mV. With a one-unit reference diode and a
two-unit sink, PBIAS_PR differed by 8.5 mV (sigma) between two bias leaves, and
a receptor on its own bias leaf had a PR sigma of 2.1 mV against 1.5 mV for
receptors that share one leaf (30 samples at typical, 1 nA). The reference
diode is now a 3 by 3 array of units, the 50 nA sink three strings of six units
and the load diode two strings of four load halves. PBIAS_PR now differs by
4.7 mV between leaves, and a receptor on its own leaf has a PR sigma of about
1.7 mV. That is still above the 1.55 mV per receptor that the error budget
allows, so receptors whose outputs are compared should share one PBIAS_PR.
