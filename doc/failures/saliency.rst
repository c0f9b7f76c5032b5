Saliency failures
=================

Decisions that depend on the previous frame
-------------------------------------------

The first comparator gave each input device its own long tail, so that the
degeneration would linearise the two-pair sum. The weak tails let the source
nodes float up to about Vg - Vt during the reset and pull them down only
slowly, so the input devices started every evaluation at nearly equal Vgs and
the output nodes collapsed before any signal had built up. A staircase of GRAD
in 10 mV steps gave decisions that changed with the previous step. We went to
one strong tail per pair and reset the pair sources to VDD with a PMOS.

Latch state loading the comparator outputs
------------------------------------------

The NAND SR latch loaded OM and OP by an amount that depends on the stored
state, which pulled each decision towards the previous one. Inverters now sit
between the comparator outputs and a NOR latch. With GRAD driven stiffly the
trip points came to 1.21 V for the upper edge and about 0.99 V for the lower
edge at the typical corner, but a few decisions in a 30-step staircase were
still wrong, some of them on both comparators of an axis at the same strobe.

Kickback on GRAD (open)
-----------------------

The input devices (4 by 1 um) dump their channel and source charge onto their
gates when the tails turn on. With GRAD fed through 10 kOhm and 100 fF, a held
1.4 V dropped to 1.03 V during the evaluation at the typical corner, and the
saliency bench reported 14 decision errors at the typical and slow corners.
VMID and VTH are driven stiffly in the bench, so the kick is not common to
both sides of a pair. This is not fixed. The candidates are input sampling
switches that open before the tails turn on (the kick then lands on equal
floating gates and cancels within each pair), or smaller input devices with a
slower evaluation, at the cost of offset.

Kickback fixed by sampling the inputs on capacitors
---------------------------------------------------

The StrongARMs now look at GRAD only through sampling capacitors. Between
strobes the top plate of each capacitor sits on VMID and the bottom plate on
GRAD (or on VTH or VMID for the reference side). STROBE first floats the top
plates, then moves the bottom plates to VMID, then floats them again, and only
then fires the latches. No switch to GRAD, VMID or VTH is closed while a latch
fires, so GRAD moves by about 5 mV at the strobe edge and not at all during
the decision. The same capacitors give the lower comparator its threshold
without two input pairs at different common modes.

Lower comparator off by the line kick
-------------------------------------

In the first cut of the sampled comparator the bottom plates stayed on VMID
and VTH while the latches fired. The kick of all four latches came back
through 1 kOhm as 25 mV on VMID but only 11 mV on VTH, and the lower
comparators, whose two plates sit on different lines, decided 12 mV late at
the typical corner (wrong at 10 mV outside the window). The bottom plates now
float during the decision, with a small capacitor to VSS that divides the
charge the opening switches leave on them.

Latches held at their midpoint by long time steps
-------------------------------------------------

With a 50 ns maximum step ngspice stepped over the regeneration of a StrongARM
whose inputs were a few millivolts apart and left both outputs at about 0.95 V
for the rest of the strobe (with Gear integration) or ringing around it (with
the trapezoidal rule). The same frames decided correctly with a 2 ns maximum
step. The saliency bench now puts breakpoints every 0.5 ns over 400 ns after
each STROBE rise. Any bench that looks at SAL needs the same, or a maximum
step of about 1 ns around the strobe. A slow FIRE edge (about 5 ns) helps the
step control but does not replace this.

Delay chain inverted
--------------------

The first delay chain had three inverters per stage, so D1 fell when STROBE
rose and the plates never moved to VMID. Each stage is now one slow inverter
into its capacitor and one inverter that squares the edge.

Precharge still on while the tails turned on
--------------------------------------------

To help the step control the first sampled version drove the tails and the
precharge devices from one slow FIRE edge. While FIRE rose the precharge
devices were still on with the tails already conducting, and at w = 150 mV
the lower comparators (inputs near 1.3 V) decided against a 44 mV input.
The precharge now ends on its own phase (PRE, from D2) a few nanoseconds
before the tails start (FIRE, from D3).

Outputs too light for the floating inputs
-----------------------------------------

With separate phases the lower comparators at w = 100 mV still erred at 10 mV
from the edge, one way in one frame and the other way in the next. The
falling drain of the faster input device pulls the opposite output down
through the gate of its latch NMOS, and with floating inputs and outputs
loaded by one minimum inverter this coupling was comparable with the signal.
Larger output inverters (W 1.5 um NMOS, 3 um PMOS) gave no wrong decision
in the saliency bench at the typical corner. The margin against this effect
has not been measured, and a mismatch run on the final sizes has not been
made.

Sampling capacitors load GRAD too much for the hold loop
--------------------------------------------------------

With sampling capacitors of 5 by 5 um and plate hold capacitors of 4 by 4 um
left on GRAD while STROBE is low, each GRAD carried about 165 fF against about
70 fF for the old input gates. The comparators then decided correctly at 10 mV
outside the window at every corner, but the hold loop phase margin fell to 39.7
degrees at the typical corner, 41.5 at the slow and 37.6 at the fast corner
(limit 45). With a plain 70 fF load in place of the block the margin is 50.2
degrees at the slow corner, and 47.8 with 100 fF.

The schematic now has sampling capacitors of 3.5 by 3.5 um, and the hold
capacitors join the plates only from the first internal strobe phase. The hold
loop margin is back to 48.2, 50.7 and 45.5 degrees at the typical, slow and
fast corners, and the frame patterns decide correctly at every corner and
photocurrent. The lower comparators, however, trip about 22 mV beyond their
edge at the typical corner, and the saliency bench made 6 wrong decisions at
10 mV outside the window at the typical and slow corners. That is about 4.6 mV
referred to the photoreceptor difference, more than the 3 mV that the decision error
budget gives the comparators. The load on GRAD and the accuracy of the lower
comparator still have to be traded, or the hold loop given more margin.

Lower edge error traced to unequal bottom plates
------------------------------------------------

A staircase of stiff GRAD steps at the typical corner (a scratch deck that was
not kept) showed that the plates were sampled to within 0.3 mV at every edge,
so the lower comparators went wrong while firing. In a lower comparator the
bottom plates float at different voltages during the decision (VMID on X, VTH
on Y), and each hold capacitor joined its plate through a pfet_01v8_lvt whose
resistance depends on that voltage. The common kick of the latch came back
unequally through the two paths. The upper comparators, whose plates both end
on VMID, were right to within 2 mV. With the hold capacitors switched in
the same way but wider, the lower edges tripped 8 mV or more early instead of
late, and without hold capacitors the upper edges went 2 to 4 mV late.

Tracking only in cycles 15 and 16
---------------------------------

The comparators now track GRAD only while AXIS is high and SAMPLE_V is low,
which is cycle 15 and the start of the strobe in cycle 16, when both hold loops
are open. Between frames and while either loop samples, both bottom plates rest
on VMID through their own switches and GRAD sees only the off transmission
gates. The hold capacitors are fixed on the bottom plates, and the reference
plate carries the same transmission gate as the GRAD plate, so a kick that
reaches the plates is common to both sides. The comparator is drawn once as
the comparator leaf and placed four times.

The first sizes of this version (sampling capacitors 5 by 5 um, hold
capacitors 4 by 4 um, 164 fF on each GRAD while tracking) settled too slowly.
In a scratch deck of the two sample-and-holds and the block at the slow
corner, a held 1.4 V had come back only to within 0.5 mV of itself 1.43 us
after tracking began, while cycle 15 lasts 1 us. In hold the follower
pulls GRAD down hard but only the 100 nA source pulls it up, and the recovery
runs with a time constant near 150 ns set by the follower and the 100 fF
readout load. With 4 by 4 um and 3 by 3 um (about 100 fF on each GRAD) the
plates sit within 0.54 mV of the recovered GRAD at 1.39 V, the highest that
the sample-and-hold reaches at 1.62 V, and within 0.05 mV at 0.76 V, when the
strobe comes (``tclsh scripts/run_bench.tcl saliency ss_1v62_0C``,
schematic). ENABLE rises through a slow NAND a few nanoseconds after
SAMPLE_V_B, so the plates never load GRAD_V before its hold switch is open.

Fine steps that missed the firing edge
--------------------------------------

FIRE rises about 106 ns after STROBE at the typical corner, 163 ns at the slow
corner and 80 ns at the fast corner (saliency bench, schematic). A scratch
staircase whose fine steps were placed for the typical corner gave decisions
up to 8 mV wrong at the slow and fast corners, because the latches regenerated
inside a long step. The saliency bench
now reads where FIRE rises in frame 1 and moves the fine steps of every later
frame onto that edge. A decision whose FIRE, or whose last comparator, falls
outside its window counts as wrong.

A pulse source only takes a later start if it meets its old one first
----------------------------------------------------------------------

Moving the fine steps with ``alter @vfine[pulse]`` had no effect when the
old start lay after the new one, because a pulse source keeps the breakpoint
that it computed last and only reads its parameters again when it reaches it.
The trains now start in the middle of each frame and are moved later, onto
the firing edge.

Upper edge out of reach at fs, 1.62 V, 0 C (open)
-------------------------------------------------

At the crossed corner fs_1v62_0C the saliency bench (``tclsh
scripts/run_bench.tcl saliency fs_1v62_0C``, schematic) made 10 wrong
decisions, every salient frame with a positive gradient. A copy of that run
with INT saved showed GRAD_H stopping at 1.14 V while INT reached 1.41 V, so
the upper edge at 1.20 V could not be reached. The hold switch of the
sample-and-hold runs out of overdrive at the top of its range at this corner,
and the fix lies there.
