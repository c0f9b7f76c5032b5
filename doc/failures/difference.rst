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

Zero-gradient offset at the slow and fast corners
-------------------------------------------------

At ss, 1.62 V and 0 C the mirror diode sits at 0.87 V while INT starts at
VMID (1.1 V), and at ff, 1.98 V and 70 C it sits at 1.51 V. The two pair
devices then see different drain voltages, and drain-induced barrier lowering
in the L 2 pair moved INT by -8.6 mV (ss) and +12.1 mV (ff) over the
integration with no input. A longer pair made this only about 30 % smaller.
A second part came when INTEGRATE fell. The pair's source node recharged
through both pair devices after the tail turned off, and the mirror output
dumped its channel charge as it was parked, which together left a step of
about -2.9 mV at every corner. INT ended at -11.5 mV (ss) and +9.3 mV (ff),
about 2.4 mV and 2.0 mV referred. These figures are from a block deck of the
difference leaf alone, with all four inputs at one level (1.0 V at ss,
0.72 V at ff) and ideal control edges.

Two lvt NMOS cascodes (W 8, L 0.5) with their gates on VMID now hold both
pair drains at one voltage, about 0.62 V at ss and 0.73 V at ff. The mirror
output and the output-side cascode meet at an internal node OUT, and a small
lvt PMOS switch joins OUT to INT only while INTEGRATE is high. It opens on the
INTEGRATE edge, so the turn-off charges land on OUT and not on C_int. The
same block deck gives INT at +0.8 mV (tt), -0.4 mV (ss) and +0.4 mV (ff)
with no input at 1 nA, and -1.6 mV at ss with the inputs at 1.13 V (the top
of the receptor range at 10 nA). The cost is gain at that top corner, where
the pair keeps only about 0.1 V across it and G falls by about 5 %. The 4:1
swing stays symmetric (+200 and -203 mV at INT there).


Zero-gradient offset on the extracted core
------------------------------------------

On the extracted core the frame bench of the sign-off run of commit b172f40
gave V_0 at GRAD of -3.8, -4.7 and -4.0 mV at tt, ss and ff (1 nA, G 4.59, 4.63
and 4.39), that is -0.84, -1.02 and -0.91 mV referred to the photoreceptor
difference, so the 1 mV aim was missed at ss. The saliency bench of the same
run still decided every pattern 3 mV either side of the threshold right, with
0.96 mV of margin at ss.

Analysis runs, each on a copy of that run's frame deck at ss cut short after
the gain frames, read INT at the end of the horizontal integration of the
uniform frame: -5.4 mV from VMID on the extracted core, -0.5 mV on the
schematic netlists (``make sim`` deck), and -1.45 mV with every wiring
capacitor on the mirror node (29 fF) removed from the extracted netlist.
Removing the wiring of OUT instead gave -4.1 mV, of both pair drains -4.9 mV,
and of INT to every net but the rails and VMID -5.4 mV.

Cause: the mirror gate was parked at VDD between integrations and left it when
INTEGRATE rose at the start of the two reset cycles, slewing down on the pair's
current. With the wiring it was still 16 mV above its final value when RESET
fell (3 mV without), and the charge it still took came out of the mirrored
current during the integration. The park switch had been added for review case
R8 (the mirror's discharge reaching INT after INTEGRATE falls), which the INT
switch of case C6 now keeps off C_int on its own.

Fix: the park switch is removed from the schematic and the layout. With the
tail off between integrations the mirror gate now rests about 0.4 V below VDD
at ss (it sat at 1.19 V in the analysis run) instead of at VDD. In the analysis
runs INT ends -0.3, -1.05 and -1.6 mV from VMID (tt, ss, ff) and GRAD -1.6,
-1.0 and -1.9 mV. The measured G fell by about 5 % at the same time: at ss the
frame bench on the extracted core gave 4.41 for the H axis, against 4.69 with
the park switch. We read this as the part of the old G that came from the
mirror's settling, since a larger pair current slewed the parked mirror
faster. A copy with the tail also kept on between integrations, so that the
mirror never leaves its operating point, gave the same lower G for the H axis
(4.38, 4.32 and 4.23 at tt, ss and ff, against 4.61, 4.69 and 4.40 with the
park switch), which supports that reading. It was not taken because it adds
about 100 nA of mean supply current, and in a copy of the extracted ripple
deck at ss it left the 100 mV stretch row at 0.98 mV.

Without the park switch the 100 mV ripple row on the extracted core rose from
0.90 to 1.10 mV at ff in the sign-off run of this change; a copy of that
run's deck with the park switch put back gave 0.90 mV. The bias leaf's PBIAS
capacitor grew to mend it (the layout's failure notes, supply ripple through
the PBIAS wiring). The sign-off run named in the README has the figures of the
whole cell.

At the crossed corners (saliency bench on the schematic netlists, after this
change) V_0 at GRAD reached +9.0 mV at fs, 1.98 V, 70 C and +8.3 mV at fs,
1.62 V, 70 C, about 2 mV referred, where it had stayed within -3.7 to -0.2 mV
with the park switch. Every decision 3 mV from the threshold was still right
there. The mirror gate now floats while the tail is off, and at the hot
corners its drift before each integration is the likely cause; this is open
(signoff/pending, v0_crossed), and keeping the tail on between integrations is
the candidate. An analysis run of the crossed saliency deck at fs, 1.98 V,
70 C with the difference netlist's tail switch gate tied to VDD (schematic,
not the design as committed) gave V_0 of +0.54 and +0.73 mV at GRAD and a
decision margin of 1.92 mV, against +8.8 and +9.0 mV and 0.39 mV as committed.

V_0 at the hot fs crossings
---------------------------

Cause: with the tail switched off between integrations, nothing held the
mirror gate once the park switch was gone. At fs and 70 C it drifted with the
leakage of its devices before each integration, and the mirror's charge that
came back with the tail reached INT as V_0.

Fix: the tail gate switch is removed from the schematic and the layout, so the
tail keeps its 100 nA through whichever pair AXIS selects between
integrations, and the mirror never leaves its operating point. The INT switch
still opens on INTEGRATE, so the mirror's current does not reach C_int between
integrations. It costs about 100 nA of mean supply current. At fs, 1.98 V,
70 C on the schematic V_0 at GRAD went from +8.2 to +0.49 mV in the frame
bench and from +8.8 / +9.0 to +0.54 / +0.73 mV (H / V) in the saliency bench,
whose smallest decision margin went from 0.39 to 1.92 mV referred (``make sim``
of each bench at that crossing). The locked corners on the extracted core and
the crossed corners are in the README and in the crossed-corner record.


GRAD_V after a large H gradient
-------------------------------

Seen: the model bench's whole-cell frames with V at 1:1 after H at 4:1, 10:1
and 1:10 in the same frame (frames 13 to 15, added for this) read GRAD_V 1.0 to
1.5 mV from the model's V_0, and model_agreement rose to 1.49 (ff), 1.17 (tt) and
1.06 (ss) (``signoff sim`` of the model bench on commit a55457d, extracted core).
A V_0 that depends on the other axis is outside the model, which keeps one V_0 per
axis.

Cause, from analysis runs at ff on a copy of that run's whole-cell deck with the
photocurrents set to one-axis patterns at 1 nA, the core on its schematic
netlists, and zero-volt probes in every branch of INT, of the pair drains and of
the mirror, each integrated over the V integration. Against a uniform frame, the
extra charge through the INT switch was +0.93 fC after H at 10:1 and +1.35 fC after
1:10. The mirror carried under 0.12 fC of it. Two carriers did the rest:

- When AXIS switched the tail to V, the idle H pair kept charging its source node
  (about 46 fF) from the shared pair drains through the input device that the H
  gradient had turned on. The current fell from about 1.5 nA to 0.2 nA over the V
  integration, about 1.0 fC, with the sign of the H gradient.
- After a negative H gradient OUT fell to 0.31 V once INTEGRATE opened its switch,
  pulled DRAIN_B down through MCASB, and through the idle DOWN device pulled
  SOURCE_V to 0.33 V. The V pair then started from there at the axis edge and
  kicked PR_UP - PR_DOWN by -7.4 mV; it was still +0.95 mV at the start of the V
  integration, about +2.5 fC in all.

Both have the sign of the H gradient, but after 1:10 the second outweighs the
first, so both signs read high.

Attempts, each an analysis run of the same deck (GRAD_V after H at 10:1 / 1:10,
against the uniform frame's -0.24 mV):

1. OUT joined to MIRROR by a PMOS switch while INTEGRATE is low, so that the mirror
   rests at half the tail and OUT never rails: +0.98 / -1.39 mV. It removes the
   second carrier and leaves the first. Not taken.
2. The same, with each idle pair's source pulled to VMID: dependence down to
   0.24 mV, but each reselection starves the mirror for about 0.4 us while the
   source slews down, and the H pair's channel charge lands on the pair drains at
   the axis edge. Not taken.
3. A drain switch in series with each input device, on its own pair's AXIS phase,
   so that the idle pair neither draws charge from the shared drains nor sees them
   move: -0.33 / -0.40 mV against -0.40 mV uniform. Taken alone; with the switch of
   attempt 1 beside it the figures moved by under 0.03 mV.

Fix: XMSWRIGHT, XMSWLEFT, XMSWUP and XMSWDOWN (nfet_01v8, W 1, L 0.15) join the
input devices to DRAIN_A and DRAIN_B, the H ones on AXIS_B and the V ones on
AXIS_T. The two pairs no longer share a drain column, so a held-off finger of the
pair's size (XMBREAK, gate on VSS) now splits the pair row between the H and V
drains. The switches stand in a row over the pair, and the cascodes moved up over
them.

The first drawing of that row ran the switches' gate lines at their bottom, 0.55 um
beside the PR_RIGHT and PR_UP gate line. The AXIS edge then kicked PR_UP - PR_DOWN
by +2.9 mV at ff, which was still -0.3 mV over the V integration, and GRAD_V of a
uniform frame read -0.84 mV against the block runs' -0.2 mV (model_agreement 0.74
at ff). The gate lines now run over the top of the switches, 2 um from the PR
lines: GRAD_V of a uniform frame read -0.16 mV, and after H at 10:1, 1:10 and 4:1
it stayed within 0.22 mV of it (the same analysis deck on the extracted core).


GRAD_V after a long idle
------------------------

Seen: in the array, a frame that starts after a long idle read GRAD_V far short
of the model at 100 pA. The benches had loaded each receptor output with four
static gates whose tails were on all the time, so no neighbour pair switched in
at an axis edge, and every whole-cell frame followed another within 60 us. With
the array's switching load in ``benches/loads.inc`` and the model bench's idle
deck (five frames, each from the DC state with AXIS low), agreement_idle was
6.03 at tt, 7.01 at ss and 2.26 at ff (``signoff sim`` of the model bench on
commit 070e9cf, extracted core). At typical, V alone at 4:1 at 100 pA gave
GRAD_V 117.3 mV where the model gives 186.3 mV, and at 2.5 nA it gave 245.5 mV
against 197.5 mV. GRAD_H agreed within 0.3 mV.

Cause: the tail was steered to one pair, and the drain switches opened the idle
pair's drains, so the V pair's source and drains floated while AXIS was low.
They leak from about 0.4 V towards their DC level near VSS within tens of
milliseconds at the hot corners and a few seconds at typical. At the axis edge
the tail and the cascodes charge them again through the input devices, which
start strongly inverted, and the channel charge lands on the gates. Every PR
line carries two V inputs, so in an analysis run at typical on commit 070e9cf
(the idle deck's frame 1 alone, schematic core) PR_UP rose by up to 268 mV and PR_DOWN by up to
248 mV within 0.1 us of the edge, and the dim line recovered more slowly than
the bright one. PR_UP - PR_DOWN averaged 26.5 mV over the V integration where
it stood at 48.4 mV before the frame. With the old static load only the cell's own pair
kicked, and the same frame gave 41.6 mV.

Fix: each pair has its own 100 nA tail (XMTAILH, XMTAILV), on all the time, and
dump switches (XMDUMPRIGHT, XMDUMPLEFT on AXIS_T, XMDUMPUP, XMDUMPDOWN on AXIS_B,
nfet_01v8 W 1 L 0.15) take the idle pair's drain current to VDD. The idle pair
keeps its operating point, so an axis edge moves only its drains, by a few
hundred millivolts through the overlap capacitance. In the same analysis run on
commit b30ffc9 the lines moved by at most 5 mV at the edge and were within
0.3 mV of their level 0.3 us later, and PR_UP - PR_DOWN averaged 48.3 mV over
the V integration. GRAD_V of frames started from the DC state, 20 us after a
frame and 1 ms after a frame stayed within 0.07 mV of each other (analysis runs
on commit b30ffc9, schematic core: V alone at 4:1 at 100 pA at tt, ff, ss at
70 C and sf at 0 C, both axes at 4:1 at 100 pA at ss at 70 C and sf at 0 C, and
both axes at 1.12:1 at 1 nA at tt). The steering pair is gone. The second tail
costs 100 nA of supply current. A small keep-alive current on the idle source
was considered and not run, since it would still change the pair's channel
charge at each edge.
