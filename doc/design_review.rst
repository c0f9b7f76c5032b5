Design review
=============

Before design work the plan was checked against concrete failing cases, worked
by hand from the requirements, the plan and the kit's model cards. Nothing was
simulated in that check. The table keeps each finding, the fix that went into the
plan, and the bench or run that covers it.
The last column names where the case is exercised now; a bench that does not exist
yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A Miller-compensated sample-and-hold with a PMOS common-source second stage
       passes 0.48 to 0.67 of a 1 MHz supply ripple to the hold node (1.8 to 4.5 mV
       referred, limit 1 mV). In hold the first stage keeps running, and while the
       vertical axis integrates 4:1 the Miller capacitor drags GRAD_H by 150 to 400 mV.
     - serious
     - Current-mirror OTA with lvt diode loads, so only the hold node is high
       impedance and the PMOS gates ride VDD. C_hold to VSS is the dominant pole and
       nothing couples the first stage to the hold node. A T-switch isolates the
       hold node in hold.
     - ripple bench (supply_ripple); frame bench, vertical-only pattern right after a
       horizontal pattern; hold_loop bench prints the 1 MHz VDD to GRAD transfer.
   * - R2
     - An off nfet_01v8 leaks about 3 pA per unit W/L at 70 C. On 0.5 pF a 2 mV per
       ms droop allows 1 pA, so a plain switch stack above W/L 0.6 fails.
     - serious
     - T-switch with its midpoint clamped so the inner device is reverse biased.
       Budget 0.5 pA at ff and 70 C.
     - hold bench (droop) at low, middle and high GRAD, with the first stage railed
       each way.
   * - R3
     - The photoreceptor loop has poles at PD and PR both near 10 kHz at 100 pA
       under a loop gain near 200, so the phase margin is 9 to 27 degrees and switch
       kicks ring for about 25 us.
     - serious
     - MIM capacitor C_f of 8 to 30 fF from PR to PD, sized by the loop bench.
     - receptor_loop bench (receptor_phase_margin) at 100 pA and 10 nA at every
       corner; step bench (settling).
   * - R4
     - The offset budget left out the photoreceptor's PMOS load. With 16 um2 devices
       the gradient offset reaches 4.25 mV against 4 mV.
     - serious
     - Long load in strong inversion, every matched device sized in the budget,
       fingers or separate instances instead of m.
     - offset bench (offset_sigma rows, 30 seeds).
   * - R5
     - The input pair works in weak inversion, so a linear gain law is 15 % off at
       4:1 and a gain measured at a large difference sets the threshold 13 % low.
     - serious
     - Model and datasheet use the tanh law with V_0. The gain for the threshold is
       measured at a difference of 5 mV or less.
     - frame bench measures G from a 1.12:1 step (about 4 mV); the model bench is
       not built yet.
   * - R6
     - pfet_01v8 needs about 0.86 V source-gate at ss and 0 C. The sample-and-hold
       input tops out near 1.30 V and the mirror leaves its diode-side pair device
       0.11 V.
     - serious
     - pfet_01v8_lvt for every PMOS that sets headroom. Diode nodes are added to the
       headroom table.
     - frame bench at ss with 4:1 in both signs; the frame bench prints the
       operating points of the headroom nodes.
   * - R7
     - An nfet reset switch is off at 1.1 V and a pfet_01v8 switch is 0.3 to 0.9
       MOhm, which leaves 18 to 52 mV on INT when RESET falls.
     - moderate
     - pfet_01v8_lvt reset switch under 10 kOhm at ss.
     - frame bench at ss (gain and V_0).
   * - R8
     - After INTEGRATE falls the mirror gate discharges through the mirror, and
       6.5 to 9 fC still reach INT (1.2 to 1.9 mV referred).
     - moderate
     - INTEGRATE low pulls the mirror gate to VDD. The model carries V_0.
     - offset bench and frame bench (V_0).
   * - R9
     - The salient latch has no reset, so SAL is undefined until the first strobe and
       the latch can start at its midpoint.
     - moderate
     - CLEAR port, held by the sequencer while RST_N is low.
     - frame bench starts from VDD at 0 V with CLEAR and checks SAL low; the
       sequencer's reset test in Icarus is not built yet.
   * - R10
     - Patterns and ripple phases as separate runs add up to about 227 CPU minutes.
     - moderate
     - Patterns run as consecutive frames in one run, and the eight ripple phases in
       one run beside one quiet run.
     - CI time printed by ``.ci/run``.
   * - S1
     - If the model agreement row is computed on GRAD itself, VMID sits inside the
       10 % allowance. At 4:1 the transistors give GRAD = 1.34 V, so a model with
       half the gain (1.22 V) passes with 120 mV of error, while the gradient is only
       240 mV.
     - serious
     - The held gradient is GRAD minus VMID, in the model and the transistors alike,
       and both the error and the 10 % allowance are taken from it, with the 1 mV
       floor kept.
     - model bench, not built yet; the rule stands with its pending row.
