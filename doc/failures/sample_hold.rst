Sample-and-hold design failures
===============================

Held gradient moved while the other axis integrated
---------------------------------------------------

The T-switch midpoint was first clamped to GRAD through a pfet_01v8_lvt. When
the input moved up in hold, the OTA output went to VDD and the lvt pfet half of
the outer switch leaked about 3 nA into the midpoint, and through the clamp
into GRAD. GRAD_H moved 0.85 mV while V integrated a 4:1 gradient, although
the hold node itself stayed put. The midpoint is now clamped to VDD, which
still reverse biases the inner switch, and the shift is below 0.02 mV.

Droop bench read kicks and simulator leakage as droop
-----------------------------------------------------

The first hold bench took the maximum and minimum of GRAD over the whole
millisecond and reported 23 mV at typical and 70 C. That came from the kick
that a reset edge gives GRAD through the OTA input pair when INT jumps from a
rail back to VMID, which settles within 1 us. Between kicks, the hold node
fell 2.4 mV per ms, which matched the 1 pS junction gmin of ngspice at the
inner switch (1.2 pA at 1.16 V, the same at every process corner and for
every device type tried). The bench now reads GRAD at quiet instants and sets
gmin to 1e-15, and the droop is 0.15 mV at typical and 70 C.

Hold switch out of overdrive at the top of the range
----------------------------------------------------

The inner device of the T-switch was a single nfet_01v8_lvt with its gate at
VDD, so it passed HOLD only up to VDD less its threshold, and that threshold
rises with the body effect of HOLD. The lvt follower puts HOLD only one
source-gate voltage below GRAD, which is small where the PMOS is fast. The
frame bench at fs, 1.62 V and 0 C left SAL low on every positive 4:1 pattern.
The hold_loop bench run on the first cut's leaf at that corner with INT ramped
to 1.3 V (``tclsh scripts/run_bench.tcl hold_loop fs_1v62_0C level=1.3``,
schematic) gave the same picture: GRAD stopped at 1.145 V
(``track_error_mv`` = -155), with the inner switch 0.48 V short of its
threshold.

A second T-branch of pfet_01v8_lvt devices on SAMPLE_B now runs beside the
nfet one, and an nfet_01v8 on SAMPLE_B clamps its midpoint to VSS in hold. In
hold every junction on HOLD is reverse biased, the n+ one by HOLD and the p+
one (in a well at VDD) by VDD minus HOLD. The outer pfet of the old
transmission gate went, because the inner nfet cannot pass what it would pass.

The hold_loop bench prints how far each branch is from its threshold, body
effect included, with GRAD at 1.4 V and at 0.8 V (``switch_n_margin_top_v``
and the like, schematic). At the top the p branch has at least 0.21 V of
overdrive at every corner run (the least at sf_1v62_0C), while at fs_1v62_0C
the n branch is 0.46 V short there. At the bottom the n branch has at least
0.20 V. With the p branch the same fs run gives ``track_error_mv`` = -3.7 at
1.4 V. The frame bench at fs_1v62_0C made no wrong bit at 100 pA, 1 nA or
2.5 nA, and in a copy of its deck with added measures GRAD was within 1.1 mV
below and 1.9 mV above INT before each strobe (schematic).

Hold loop margin taken by the mirror nodes and GRAD
---------------------------------------------------

With 2:1 mirror copies and a 100 nA follower the loop crossed over at about
700 kHz, close to the poles of the mirror gates (about 12 um2 of lvt gate on
50 nA) and of GRAD (1/gm of the follower on the saliency block and readout).
The margin was 45.5 degrees at ff_1v98_70C. We tried variants of the leaf in
AC runs loaded as in the first cut's hold_loop bench, at ff_1v98_70C with the
loop input at 1.1 V (schematic, exploratory netlists that were not kept).

.. list-table::
   :header-rows: 1

   * - change
     - unity gain
     - phase margin
   * - none
     - 695 kHz
     - 45.5 deg
   * - follower 200 nA
     - 727 kHz
     - 53.4 deg
   * - follower 300 nA
     - 732 kHz
     - 56.8 deg
   * - copies 1:1
     - 388 kHz
     - 65.5 deg
   * - copies 1:1, follower 200 nA
     - 392 kHz
     - 70.9 deg
   * - mirrors at L 2 um, follower 200 nA
     - 757 kHz
     - 68.1 deg

Shorter mirrors would keep the bandwidth, but they quarter the gate area that
sets the mirror mismatch, which reaches GRAD almost one for one, and they cost
5 dB of loop gain. We took 1:1 copies and two pbias units in the follower. The
supply current stays as it was, because in each sample-and-hold the copies
drop by 100 nA and the follower adds 100 nA. The slower loop still follows a
4:1 ramp to within 6 mV by the hold edge, 1 us after the end of integration,
at every corner run (``track_error_mv``), and most of that is the static
error of the 42 dB loop gain.

In the same leaf runs, 20 fF more on each mirror node cost 5.3 degrees and
50 fF more on GRAD and SENSE cost 2.1 degrees. Both together with 20 fF on the
OTA output left 64.6 degrees. That is the room we have for extraction.

Core loop bench too slow with a core per phase
----------------------------------------------

The first hold_loop bench on the core had one core for each loop and a third
for the supply transfer. Each operating point needed gmin stepping and the
transient carried all three cores, so the bench took 2.5 minutes at the typical
corner. The bench now has one core. The control block sets the phase of each
analysis through the DC values of the control sources, and shorts the loop
breaks with ``alter`` before the closed-loop runs. It takes about 20 s under
``signoff sim``.

Vectors lost between analyses
-----------------------------

In the headroom loop of the same bench, a value made with ``let`` after one
operating point was gone after the next ``op``, and ngspice reported "vector
hold is not available". Each analysis opens a new plot, and ``let`` vectors
belong to the plot they were made in. The bench carries such values across
analyses in ``set`` variables.

First frame after power-up slews into the integration
-----------------------------------------------------

With 1:1 copies the OTA can push only the tail current (100 nA) into C_hold,
so GRAD slews at about 0.2 V/us instead of 0.4 V/us. Every hold node starts at
VSS after power-up, so in the first frame GRAD_H has to climb from 0.34 V to
VMID. In the frame bench at tt_1v80_27C (schematic, with GRAD, INT and
SAMPLE_H written out from a copy of its deck) GRAD_H reached INT only 2 us
into the integration, and while the OTA was railed its input pair pulled INT
up by 2.4 mV more than in a later frame with the same light. GRAD followed INT
to within 0.5 mV in both frames. The bench takes V_0 and the gain from its
first two frames, so V_0 read 2.86 mV instead of 1.70 mV with the first cut's
leaf, and the gain 4.65 instead of 4.76. Later frames start from a held value
at most 0.3 V from VMID, which the loop covers within the two reset cycles,
and the patterns showed no dependence on the previous frame.

The circuit is left as it is, because only the first frame after power-up is
affected and the array discards that frame. Every bench that takes the gain, V_0
or a reference from a frame now runs one settling frame first (frame, ripple,
offset, trim, power and saliency), and their figures come from later frames. A
200 nA tail with the 1:1 copies would also remove it (731 kHz and 62.9 degrees
at ff_1v98_70C in the leaf AC runs above) for 0.4 uA more in both
sample-and-holds.

Held gradient drooped at 1.62 V and 70 C with fast PMOS
-------------------------------------------------------

The crossed-corner sweep of the hold bench gave a droop of 81.8 mV at fs,
1.62 V and 70 C and 8.5 mV at ff, 1.62 V and 70 C, both on the highest held
level (GRAD about 1.32 V). There the fast lvt follower leaves HOLD at 1.27 V,
only 0.35 V below VDD, and the inner lvt PMOS of the p branch, with its
midpoint clamped to VSS, sees 1.27 V across it. Its threshold, lowered further
by that drain voltage, left it conducting below threshold: HOLD fell at
0.4 mV/us at first and slowed as it went down, 60 mV/decade of current as a
subthreshold channel does. Both devices of the p branch are now regular-Vt
pfet_01v8 (W 0.42, L 0.35). The same bench gives 0.015 mV at fs and 0.016 mV at
ff, 1.62 V and 70 C (run_bench.tcl, schematic). The p branch still passes where
it is needed: hold_loop with its input at 1.4 V tracks within 2.9 to 4.9 mV at
fs, ff, sf and ss at 1.62 V and 0 C, and at the locked typical and fast corners.
