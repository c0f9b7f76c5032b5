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
     - frame bench measures G from a 1.12:1 step (about 4 mV); the model bench
       fits the tanh law with V_0 to eleven differences from -60 to +60 mV on each
       axis and holds it to the whole cell (row model_agreement, doc/model.rst).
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
     - INTEGRATE low pulled the mirror gate to VDD. Since C6 and C12 the INT
       switch opens on INTEGRATE instead, and the park switch is gone. The
       model carries V_0.
     - offset bench and frame bench (V_0).
   * - R9
     - The salient latch has no reset, so SAL is undefined until the first strobe and
       the latch can start at its midpoint.
     - moderate
     - CLEAR port, held by the sequencer while RST_N is low.
     - frame bench starts from VDD at 0 V with CLEAR and checks SAL low; the
       sequencer's reset test in Icarus (row sequencer_failures) fails on any
       unknown output, and its self-checking bench checks SAL low after CLEAR.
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
     - model bench (row model_agreement): ``model_fit::agreement`` takes GRAD minus
       VMID from both sides, and its tests include a model at half the gain.

Second round: the first cut at crossed corners and near the threshold
---------------------------------------------------------------------

The landed first cut was run again at crossed corners and with patterns near
the threshold, and its netlists were read against the plan for the drawn core.
The table keeps each case, what was changed and the run that now covers it.
Cases found later, while the changes were made, follow the first seven.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - At fs, 1.62 V and 0 C every positive 4:1 gradient left SAL low. HOLD must
       sit near 1.27 V there, where the lone lvt NMOS inner switch has no
       overdrive, so GRAD_H stopped at 1.15 V while INT reached 1.30 V.
     - serious
     - A complementary branch beside the NMOS one: two PMOS switches with their
       midpoint clamped to VSS in hold. They are regular-Vt devices (see C9).
     - hold_loop prints HOLD at GRAD = 1.4 V and the margin of each inner switch
       (VDD less its threshold with body effect, for the NMOS); its input at
       0.8, 1.1 and 1.4 V in the crossed-corner sweep; frame bench at
       fs_1v62_0C.
   * - C2
     - The lower comparators tripped about 4.6 mV referred beyond their edge,
       and larger sampling capacitors that fixed it loaded the hold loop.
     - serious
     - The comparators track GRAD only in cycles 15 and 16, while both loops
       hold. The hold capacitors sit on the bottom plates and the reference
       plate has its own transmission gate, so both plates see the latch kick
       alike. One comparator leaf is placed four times.
     - saliency bench and its project row decision_edges at every corner, with
       PR differences 3 mV either side of 20 mV on the extracted core;
       comparator-offset make target.
   * - C3
     - hold_phase_margin was 45.5 degrees at ff, and extraction would add
       capacitance on the non-dominant poles.
     - serious
     - 1:1 mirror copies and a 200 nA follower source, same total current.
     - hold_loop on the extracted core at every corner (hold_phase_margin), and
       on the schematic in the crossed-corner sweep.
   * - C4
     - The core had no port to open a hold loop or drive INT, and its wire
       loads were ideal capacitors inside the LVS schematic.
     - moderate
     - SENSE_H, SENSE_V and INT are core ports, joined in the cell. The wire
       loads moved to an include that only the run script's schematic
       simulation reads.
     - hold_loop and saliency instantiate the core; LVS of the core.
   * - C5
     - ngspice can step over a StrongARM's regeneration and leave it at its
       midpoint, and fine steps over whole strobes would cost an hour of CPU.
     - moderate
     - 0.5 ns breakpoints over the firing edge only (50 ns in the saliency
       bench, 160 ns in the frame bench), placed from the firing edges of the
       calibration frames. A frame whose edge falls outside its window counts as
       a wrong decision.
     - frame and saliency benches; CI time printed by ``.ci/run``.
   * - C6
     - V_0 was about 2.3 mV referred at ss and ff (pair DIBL) and kept +20.7 mV
       from setting the bit at ss and 0 C.
     - moderate
     - lvt cascodes with their gates on VMID hold both pair drains at one
       voltage, and a switch joins the mirror output to INT only while
       INTEGRATE is high.
     - frame and saliency benches print V_0 at every corner.
   * - C7
     - The supply current left out the cell's own 100 nA reference.
     - moderate
     - The power bench adds the reference current to the VDD current.
     - power bench (supply_current).
   * - C8
     - The first integration after power-up starts with every hold node at VSS
       and reads about 0.9 mV from later frames at GRAD, which biased the gain
       and V_0 that the benches took from their first frames.
     - moderate
     - The array discards the first frame. Every bench that calibrates on a
       frame runs one settling frame first.
     - frame, ripple, offset, trim, power and saliency benches.
   * - C9
     - The crossed-corner sweep found a droop of 82 mV at fs, 1.62 V, 70 C and
       8.5 mV at ff, 1.62 V, 70 C on the highest held level. The lvt inner PMOS
       of the new branch conducted below threshold with HOLD 0.35 V under VDD.
     - serious
     - Regular-Vt devices in the PMOS branch.
     - hold bench in the crossed-corner sweep; droop row at every corner.
   * - C10
     - On the extracted core the 1 MHz supply transfer to GRAD is about 10 dB
       worse than on the schematic, mostly through PBIAS wiring capacitance to
       VSS, and the 100 mV stretch ripple row was missed there.
     - moderate
     - PBIAS shielded by VDD strips in the core (gained 1.3 dB), then the bias
       leaf's PBIAS capacitor to VDD grown from 295 fF to 1.6 pF (812 fF was
       enough until C12 removed the park switch). The 100 mV row on the
       extracted core went from 1.28 mV at tt to under 0.91 mV at every
       corner.
     - ripple bench (supply_ripple and its stretch row) on the extracted core.
   * - C11
     - Leaving C_f out of the photoreceptor does not fail its loop: the margin
       stays 49.6 to 75.8 degrees at the locked corners, so the hand estimate of
       9 to 27 degrees behind R3 was too low.
     - minor
     - C_f stays for its 60-degree margin at 10 nA. The planted circuit fault is
       a slip that receptor_phase_margin does catch (the amplifier width typed
       ten times too wide, about 31 degrees).
     - receptor_loop; the circuit fault of signoff/bobgrad.toml.
   * - C12
     - On the extracted core V_0 at GRAD was -3.8, -4.7 and -4.0 mV (tt, ss,
       ff), -1.02 mV referred at ss: 29 fF of wiring on the mirror node slowed
       the mirror leaving VDD, where it was parked, so that it still settled
       after RESET fell.
     - moderate
     - The park switch is removed; the INT switch of C6 already keeps the
       mirror's discharge of R8 off C_int. G is about 5 % lower, without the
       part that came from the mirror's settling. At fs and 70 C (crossed
       corners, schematic) V_0 then reached about 2 mV referred, which C13
       mends.
     - frame bench (V_0 and G at every corner) on the extracted core.
   * - C13
     - With the park switch gone the mirror gate floated while the tail was off,
       and at fs and 70 C it drifted before each integration: V_0 at GRAD
       reached +8.2 to +9.0 mV (about 2 mV referred) at fs, 1.62 and 1.98 V,
       70 C, and the decisions 3 mV from the threshold kept only 0.39 and
       0.59 mV of margin (crossed corners, schematic).
     - moderate
     - The tail gate switch is removed, so the tail stays on between
       integrations and the mirror keeps its operating point (about 100 nA more
       mean supply current). V_0 at fs, 1.98 V, 70 C is +0.49 mV (frame bench)
       and the decision margin 1.92 mV (saliency bench).
     - saliency and frame benches at the sixteen crossings; frame bench V_0 and
       power bench at the locked corners on the extracted core.

Signed-off cell, before tiling
------------------------------

With every row met, the signed-off cell was read again for what tiling it into
an array needs: its circuits, its benches and their scripts, and its layout.
The lines below are the findings on the benches and on the cost of CI, and S2,
found later by the model bench in the difference circuit. The findings on the
circuits (D2 to D7) and on the drawn pixel (D14 to D18) are listed in
``signoff/pending`` until the work that answers them lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - make test took 3793 s and about 370 CPU minutes in CI (frame 108, trim
       82, ripple 57, offset 52, model 23 and its planted fault 24, saliency
       13). A machine with 2 cores would need about 3.1 hours, past the 2 hours
       that CI allows.
     - serious
     - The offset, trim, ripple and power benches take their control lines
       from the frame table (``benches/frame_table.inc``), edges and levels as
       the sequencer gives them, instead of co-simulating the sequencer. They
       start at their operating point and space their frames by the
       photoreceptor's settling. The frame bench keeps the sequencer, runs its
       clock throughout with frames a whole number of periods apart, and so
       needs 60 ns of fine steps a strobe instead of 160 ns. The ripple bench
       steps short only from the H sample edge to the strobe. The model bench
       runs two decks at a time and bisects the edges of both axes together,
       and its planted fault is caught at every corner. The frame and
       saliency benches keep ngspice's own time-step tolerance although they
       hold XSPICE devices.
     - ``.ci/run`` prints the wall and CPU time of make test; ``make
       bench-cost`` and its record in ``doc/ci_cost.rst``.
   * - D8
     - hold.sp held its levels at 0.87 to 1.34 V at ff (PR step 0.06), not
       across 0.8 to 1.4 V, and nothing failed when they fell short.
     - moderate
     - PR step 0.15, and the two level frames integrate for five cycles, since
       four left 0.816 to 1.388 V at ss and 70 C. The post fails when a level
       falls short of 0.8 or 1.4 V.
     - droop rows of both configurations.
   * - D9
     - The saliency bench drove the pair inputs at 0.9 V through 10 kOhm,
       while the cell's PR is 0.64 to 1.06 V over the corners and has about
       1 MOhm of output impedance.
     - moderate
     - Each pair input is a neighbour photoreceptor at 1 nA with its own bias
       leaf, photodiode and array load, and the pattern's half difference comes
       from a bench source in series with it. The bench settles on two frames,
       because at ss the second frame after start-up still left GRAD_H 2 mV
       off and put G 13 % high on H.
     - decision_edges row.
   * - D10
     - A frame log cut after frame 0 gave decision_errors = 0, and the hold
       post accepted one window.
     - moderate
     - Every deck prints the count of its records (``expect NAME COUNT``), and
       every post fails short of it.
     - tests with short logs in ``tests/posts.test``,
       ``tests/cell_post.test`` and the bench post tests.
   * - D11
     - The row figures of power, hold, step, receptor_loop, hold_loop, offset
       and saliency were computed in ngspice control blocks that no known
       answer exercised.
     - moderate
     - The decks print raw measures. ``scripts/cell_post.tcl`` (offset, trim,
       power) and ``scripts/benches_post.tcl`` (hold, step, both loops,
       saliency) compute the figures.
     - known answers, swapped signs and edges, a worst in both orders, garbled
       and missing input in the post tests.
   * - D12
     - The sequencer bench read model figures that only ``make model-records``
       wrote, so a circuit change left its gain and threshold stale.
     - moderate
     - The model bench at typical also writes its figures into
       ``build/model/parameters``. After the sign-off run
       ``scripts/parameter_check.tcl`` holds the committed copy to them through
       the model (agreement at most 1) and runs the sequencer bench on them.
     - make test, after the sign-off of both configurations.
   * - D13
     - The array fixture left GRAD without the 100 fF and SAL without the
       20 fF of the array's readout.
     - moderate
     - ``benches/array.inc`` loads GRAD_H, GRAD_V and SAL as the readout will,
       so the frame, ripple, offset, trim, power and whole-cell model benches
       carry them. The hold, hold_loop and saliency benches had them already.
     - hold_phase_margin and every cell row.
   * - S2
     - GRAD_V followed the H gradient of its frame, 1.0 to 1.5 mV at 10:1: the
       idle pair drew charge from the shared pair drains.
     - moderate
     - A drain switch on each input device, on its pair's AXIS phase.
     - model_agreement, whole-cell frames 13 to 15.
   * - S3
     - After a long idle the floating nodes of the idle V pair kicked the PR
       lines at the axis edge, and GRAD_V fell 37 % short.
     - serious
     - Each pair has its own tail, and the idle pair dumps its current to VDD.
     - model_agreement_idle
