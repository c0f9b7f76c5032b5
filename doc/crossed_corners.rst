Crossed corners
===============

The sign-off runs every row at three locked corners (tt at 1.80 V and 27 C, ss
at 1.62 V and 0 C with res and cap high, ff at 1.98 V and 70 C with res and cap
low). The specification's ranges also allow the crossings of those corners:
slow transistors when hot, fast ones when cold, each process at the other end
of the supply, the skewed sf and fs cards (the first letter is the NMOS), and
passives against transistors. We run each block's shortest bench once at
sixteen such crossings, outside CI:

    make crossed-corners BENCHES="receptor_loop step hold hold_loop saliency frame" JOBS=8

``scripts/crossed_corners.tcl`` runs ``scripts/run_bench.tcl`` for each bench
and crossing (a name such as ``fs_1v62_70C``, with ``_rclow`` or ``_rchigh``
for the passives), and writes ``build/crossed/BENCHES/results.csv``. Every
figure below is from the schematic netlists, with the core's estimated wire
loads, because the run script does not simulate the extracted core. A case
that fails to run is listed as failed, and none did. The sweeps ran on commit
82b6696 and the commits after it, which change no circuit up to commit
b172f40. That commit and a later one grew the bias leaf's PBIAS capacitor to
VDD from 295 fF to 1.6 pF, which changes how PBIAS follows the supply, and
commit 79483af removed the mirror's park switch from the difference circuit,
which changes G and V_0. The tables under Results are from before these; the
saliency and frame benches were run again afterwards (After the PBIAS capacitor
and the park switch, below), after commit 96c3477 kept the tail on, after
commit 3ca1281 gave the input devices drain switches (After the drain switches,
below), and after commit b30ffc9 gave each pair its own tail (After the own
tails, below).

Results
-------

Phase margins are in degrees, the step's settling in us, droop and pedestal
at GRAD in mV, the decision margin referred to the photoreceptor difference in
mV, and V_0 at GRAD in mV. The hold bench runs at each crossing's own
temperature. The saliency bench decides on PR differences 3 mV either side of
the 20 mV threshold, and its margin is the smallest distance, referred, by
which a held gradient cleared its window edge on the right side. The tracking
error is GRAD against INT at the end of sampling, with the loop input at
1.1 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - receptor margin, 100 pA / 10 nA
     - step
     - droop
     - pedestal
     - hold loop margin
     - tracking error
     - wrong decisions
     - decision margin
     - G
     - V_0
   * - ss_1v62_70C
     - 89.5 / 60.5
     - 23.6
     - 0.016
     - 1.00
     - 75.5
     - -1.87
     - 0
     - 1.97
     - 4.24
     - -2.29
   * - ss_1v98_70C
     - 89.5 / 60.5
     - 23.6
     - 0.171
     - 1.76
     - 75.6
     - -1.83
     - 0
     - 2.06
     - 4.24
     - -1.80
   * - ss_1v98_0C
     - 89.5 / 60.4
     - 20.5
     - 0.985
     - 1.89
     - 75.1
     - -0.51
     - 0
     - 2.00
     - 5.25
     - -0.85
   * - ff_1v98_0C
     - 89.6 / 61.4
     - 20.7
     - 0.097
     - 1.90
     - 74.2
     - -1.99
     - 0
     - 2.01
     - 5.25
     - -1.33
   * - ff_1v62_0C
     - 89.6 / 61.4
     - 20.7
     - 0.002
     - 1.07
     - 74.1
     - -2.04
     - 0
     - 1.93
     - 5.27
     - -1.44
   * - ff_1v62_70C
     - 89.5 / 61.5
     - 23.8
     - 0.016
     - 1.76
     - 74.8
     - -3.02
     - 0
     - 1.92
     - 4.26
     - -2.31
   * - tt_1v62_27C
     - 89.6 / 60.9
     - 22.4
     - 0.005
     - 0.80
     - 74.8
     - -1.81
     - 0
     - 2.00
     - 4.82
     - -1.78
   * - tt_1v98_27C
     - 89.6 / 60.9
     - 22.3
     - 0.165
     - 1.77
     - 74.9
     - -1.78
     - 0
     - 2.04
     - 4.82
     - -1.34
   * - sf_1v62_0C
     - 89.6 / 60.5
     - 20.7
     - 0.049
     - 1.53
     - 75.6
     - -0.48
     - 0
     - 1.77
     - 5.26
     - -1.89
   * - sf_1v62_70C
     - 89.5 / 60.5
     - 23.8
     - 0.016
     - 1.40
     - 76.0
     - -1.87
     - 0
     - 1.90
     - 4.26
     - -2.47
   * - sf_1v98_70C
     - 89.5 / 60.5
     - 23.7
     - 0.255
     - 2.11
     - 76.0
     - -1.83
     - 0
     - 1.98
     - 4.26
     - -1.94
   * - fs_1v62_0C
     - 89.6 / 61.4
     - 20.6
     - 0.003
     - 0.85
     - 72.9
     - -2.07
     - 0
     - 2.07
     - 5.24
     - -0.73
   * - fs_1v62_70C
     - 89.5 / 61.5
     - 23.7
     - 0.015
     - 2.38
     - 74.3
     - -2.45
     - 0
     - 1.65
     - 4.24
     - -3.32
   * - fs_1v98_70C
     - 89.5 / 61.5
     - 23.6
     - 0.016
     - 2.15
     - 74.3
     - -2.03
     - 0
     - 1.72
     - 4.24
     - -3.34
   * - ss_1v62_0C_rclow
     - 89.2 / 59.0
     - 18.4
     - 0.050
     - 1.47
     - 73.1
     - -0.53
     - 0
     - 1.87
     - 5.90
     - -1.57
   * - ff_1v98_70C_rchigh
     - 89.8 / 63.1
     - 26.7
     - 0.014
     - 1.35
     - 76.6
     - -2.75
     - 0
     - 1.85
     - 3.80
     - -2.57

Every crossing meets the locked limits of the rows that these benches judge
(phase margins of 45 degrees, settling within 500 us, droop under 2 mV) and
decides right 3 mV either side of the threshold. The gain G moves from 3.80 to
5.90 with the MIM corner and temperature, which is why the threshold is always
set from the G that the same run measures. The largest droop, 0.98 mV at ss,
1.98 V and 0 C, is a slow rise of the lowest held level (HOLD near 0.3 V, 1.7 V
below the well of the PMOS hold switches).

After the PBIAS capacitor and the park switch
---------------------------------------------

The saliency and frame benches were run again at the sixteen crossings on
commit f5725c5 (the bias leaf's PBIAS capacitor at 1.6 pF, the difference
circuit without its park switch), with ``make crossed-corners BENCHES="saliency
frame" JOBS=8``, on the schematic netlists with the core's estimated wire
loads. The saliency bench's figures, one run a crossing (V_0 here is the mean of
the two gain frames at GRAD, in mV):

.. list-table::
   :header-rows: 1

   * - crossing
     - wrong decisions
     - decision margin
     - G
     - V_0, H
     - V_0, V
   * - ff_1v62_0C
     - 0
     - 1.51
     - 5.39
     - -0.59
     - +0.14
   * - ff_1v62_70C
     - 0
     - 1.32
     - 4.30
     - +4.89
     - +5.06
   * - ff_1v98_0C
     - 0
     - 1.96
     - 5.29
     - +1.01
     - +1.13
   * - ff_1v98_70C_rchigh
     - 0
     - 1.21
     - 3.88
     - +4.51
     - +4.63
   * - fs_1v62_0C
     - 0
     - 1.65
     - 5.24
     - +3.41
     - +3.49
   * - fs_1v62_70C
     - 0
     - 0.59
     - 4.34
     - +8.05
     - +8.26
   * - fs_1v98_70C
     - 0
     - 0.39
     - 4.39
     - +8.82
     - +9.04
   * - sf_1v62_0C
     - 0
     - 0.34
     - 5.62
     - -3.30
     - -1.73
   * - sf_1v62_70C
     - 0
     - 1.91
     - 4.22
     - -2.34
     - -2.30
   * - sf_1v98_70C
     - 0
     - 2.08
     - 4.23
     - -1.75
     - -1.67
   * - ss_1v62_0C_rclow
     - 0
     - 2.01
     - 5.85
     - -1.14
     - -1.11
   * - ss_1v62_70C
     - 0
     - 2.02
     - 4.20
     - -1.93
     - -1.78
   * - ss_1v98_0C
     - 0
     - 0.78
     - 5.55
     - -1.85
     - -0.42
   * - ss_1v98_70C
     - 0
     - 2.21
     - 4.22
     - -1.30
     - -1.18
   * - tt_1v62_27C
     - 0
     - 1.98
     - 4.79
     - -1.47
     - -1.36
   * - tt_1v98_27C
     - 0
     - 2.16
     - 4.81
     - -0.74
     - -0.73

Every crossing decided right 3 mV either side of the threshold. V_0 has moved:
before the park switch was removed it stayed within -3.7 to -0.2 mV at GRAD at
every crossing (frame bench, the table above), and now it reaches +8.8 and
+9.0 mV at fs, 1.98 V, 70 C and +8.0 and +8.3 mV at fs, 1.62 V, 70 C, about
2.0 and 1.9 mV referred, with the smallest decision margins of the sweep
(0.39 and 0.59 mV) beside them. The likely cause is the mirror gate, which
floats while the tail is off and drifts with the leakage of the hot corners
before each integration; no run has shown that yet. The section below mends it.

The frame bench at 100 pA, 1 nA and 2.5 nA (wrong bits out of 11 decisions,
G and V_0 at GRAD in mV at 1 nA). The sweep printed "cases: 64, failed or
incomplete: 0":

.. list-table::
   :header-rows: 1

   * - crossing
     - wrong bits, 100 pA / 1 nA / 2.5 nA
     - G
     - V_0
   * - ss_1v62_70C
     - 0 / 0 / 0
     - 4.20
     - -2.10
   * - ss_1v98_70C
     - 0 / 0 / 0
     - 4.22
     - -1.43
   * - ss_1v98_0C
     - 0 / 0 / 0
     - 5.35
     - -0.60
   * - ss_1v62_0C_rclow
     - 0 / 0 / 0
     - 6.03
     - -1.32
   * - ff_1v62_0C
     - 0 / 0 / 0
     - 5.31
     - -0.14
   * - ff_1v98_0C
     - 0 / 0 / 0
     - 5.36
     - +0.87
   * - ff_1v62_70C
     - 0 / 0 / 0
     - 4.24
     - +4.33
   * - ff_1v98_70C_rchigh
     - 0 / 0 / 0
     - 3.82
     - +4.01
   * - sf_1v62_70C
     - 0 / 0 / 0
     - 4.15
     - -2.48
   * - sf_1v98_70C
     - 0 / 0 / 0
     - 4.17
     - -1.94
   * - sf_1v62_0C
     - 0 / 0 / 0
     - 5.30
     - -1.82
   * - fs_1v62_0C
     - 0 / 0 / 0
     - 5.37
     - +2.97
   * - fs_1v62_70C
     - 0 / 0 / 0
     - 4.34
     - +7.34
   * - fs_1v98_70C
     - 0 / 0 / 0
     - 4.40
     - +8.17
   * - tt_1v62_27C
     - 0 / 0 / 0
     - 4.84
     - -1.60
   * - tt_1v98_27C
     - 0 / 0 / 0
     - 4.86
     - -0.84

All 48 frame runs decided every bit right. V_0 at GRAD reaches +8.2 mV at fs,
1.98 V, 70 C (1.9 mV referred) and +7.3 mV at fs, 1.62 V, 70 C, as in the
saliency runs.


After keeping the tail on
-------------------------

Commit 96c3477 removed the difference circuit's tail gate switch, so that the
tail stays on between integrations and the mirror gate never floats (design
review C13). The saliency and frame benches were run again at the sixteen
crossings on that commit, on the schematic netlists with the core's estimated
wire loads. The saliency cases ran in ``make crossed-corners BENCHES="saliency
frame" JOBS=3``, which was stopped once they had finished, to free cores. The
frame cases were then run one by one with the same command that the sweep
uses, ``tclsh scripts/run_bench.tcl -out FOLDER frame CROSSING iph=I``, the
1 nA cases of the hot and skewed crossings first.

The saliency bench, one run a crossing (V_0 at GRAD in mV, the mean of the two
gain frames):

.. list-table::
   :header-rows: 1

   * - crossing
     - wrong decisions
     - decision margin
     - G
     - V_0, H
     - V_0, V
   * - ff_1v62_0C
     - 0
     - 1.24
     - 5.37
     - -2.54
     - -1.81
   * - ff_1v62_70C
     - 0
     - 2.65
     - 4.21
     - -1.88
     - -1.74
   * - ff_1v98_0C
     - 0
     - 2.05
     - 5.24
     - -1.36
     - -1.29
   * - ff_1v98_70C_rchigh
     - 0
     - 2.53
     - 3.77
     - -1.12
     - -1.04
   * - fs_1v62_0C
     - 0
     - 2.29
     - 5.17
     - -1.57
     - -1.46
   * - fs_1v62_70C
     - 0
     - 2.26
     - 4.22
     - -0.79
     - -0.60
   * - fs_1v98_70C
     - 0
     - 1.92
     - 4.20
     - +0.54
     - +0.73
   * - sf_1v62_0C
     - 0
     - 0.32
     - 5.63
     - -3.46
     - -1.86
   * - sf_1v62_70C
     - 0
     - 1.91
     - 4.22
     - -2.41
     - -2.35
   * - sf_1v98_70C
     - 0
     - 2.08
     - 4.23
     - -1.84
     - -1.75
   * - ss_1v62_0C_rclow
     - 0
     - 2.00
     - 5.85
     - -1.31
     - -1.26
   * - ss_1v62_70C
     - 0
     - 2.04
     - 4.20
     - -1.92
     - -1.81
   * - ss_1v98_0C
     - 0
     - 0.78
     - 5.54
     - -1.92
     - -0.50
   * - ss_1v98_70C
     - 0
     - 2.21
     - 4.22
     - -1.29
     - -1.23
   * - tt_1v62_27C
     - 0
     - 1.93
     - 4.78
     - -1.86
     - -1.76
   * - tt_1v98_27C
     - 0
     - 2.11
     - 4.80
     - -1.19
     - -1.23

Every crossing decided right 3 mV either side of the threshold. V_0 stays
within -3.46 to +0.73 mV at GRAD, where it reached +9.0 mV before; the largest,
-3.46 mV at sf, 1.62 V, 0 C, is 0.61 mV referred through that crossing's G of
5.63, under the 1 mV aim of review case C6. That crossing also keeps the
smallest margin, 0.32 mV, as it did before this change (0.34 mV and -3.30 mV),
so its V_0 does not come from the tail. The fs crossings went from +3.4 to
+9.0 mV to -1.57 to +0.73 mV, and ff, 1.98 V, 70 C with high resistance and
capacitance from +4.5 to -1.1 mV.

The frame bench (wrong bits out of 11 decisions at 100 pA, 1 nA and 2.5 nA,
and G and V_0 at GRAD in mV at 1 nA), all 48 cases:

.. list-table::
   :header-rows: 1

   * - crossing
     - wrong bits, 100 pA / 1 nA / 2.5 nA
     - G
     - V_0
   * - ss_1v62_70C
     - 0 / 0 / 0
     - 4.16
     - -1.95
   * - ss_1v98_70C
     - 0 / 0 / 0
     - 4.17
     - -1.34
   * - ss_1v98_0C
     - 0 / 0 / 0
     - 5.29
     - -0.61
   * - ss_1v62_0C_rclow
     - 0 / 0 / 0
     - 5.96
     - -1.40
   * - ff_1v62_0C
     - 0 / 0 / 0
     - 5.25
     - -1.93
   * - ff_1v98_0C
     - 0 / 0 / 0
     - 5.27
     - -1.37
   * - ff_1v62_70C
     - 0 / 0 / 0
     - 4.18
     - -1.96
   * - ff_1v98_70C_rchigh
     - 0 / 0 / 0
     - 3.70
     - -1.20
   * - sf_1v62_70C
     - 0 / 0 / 0
     - 4.12
     - -2.42
   * - sf_1v98_70C
     - 0 / 0 / 0
     - 4.13
     - -1.90
   * - sf_1v62_0C
     - 0 / 0 / 0
     - 5.25
     - -1.89
   * - fs_1v62_0C
     - 0 / 0 / 0
     - 5.28
     - -1.61
   * - fs_1v62_70C
     - 0 / 0 / 0
     - 4.33
     - -0.89
   * - fs_1v98_70C
     - 0 / 0 / 0
     - 4.23
     - +0.49
   * - tt_1v62_27C
     - 0 / 0 / 0
     - 4.79
     - -1.87
   * - tt_1v98_27C
     - 0 / 0 / 0
     - 4.80
     - -1.23

No case gave a wrong bit, and V_0 at 1 nA stays within -2.42 to +0.49 mV at
GRAD, 0.59 mV referred at the most (sf, 1.62 V, 70 C), where the fs crossings
had reached +3.0 to +8.2 mV before. Only the saliency and frame benches were
run again after this change.

After the drain switches
------------------------

Commit 3ca1281 gave each input device of the difference circuit a drain
switch (``doc/failures/difference.rst``). ``make crossed-corners
BENCHES="saliency frame" JOBS=8`` ran again on that commit, on the schematic
netlists with the core's estimated wire loads (V_0 at GRAD in mV, the decision
margin referred, in mV). It printed "cases: 64, failed or incomplete: 0".

.. list-table::
   :header-rows: 1

   * - crossing
     - saliency: wrong decisions
     - decision margin
     - G
     - V_0, H
     - V_0, V
     - frame: wrong bits, 100 pA / 1 nA / 2.5 nA
     - frame: V_0 at 1 nA
   * - ff_1v62_0C
     - 2
     - 1.89
     - 5.21
     - -1.56
     - -1.77
     - 0 / 0 / 1
     - -1.75
   * - ff_1v62_70C
     - 0
     - 2.50
     - 4.11
     - -1.75
     - -1.92
     - 0 / 0 / 0
     - -1.94
   * - ff_1v98_0C
     - 0
     - 2.10
     - 5.22
     - -0.79
     - -0.99
     - 0 / 0 / 0
     - -0.96
   * - ff_1v98_70C_rchigh
     - 0
     - 2.41
     - 3.66
     - -0.86
     - -1.01
     - 0 / 0 / 0
     - -1.00
   * - fs_1v62_0C
     - 0
     - 2.22
     - 5.24
     - -1.36
     - -1.55
     - 0 / 0 / 0
     - -1.57
   * - fs_1v62_70C
     - 0
     - 2.14
     - 4.17
     - -0.68
     - -0.77
     - 0 / 0 / 0
     - -0.90
   * - fs_1v98_70C
     - 0
     - 1.83
     - 4.15
     - +0.69
     - +0.57
     - 0 / 0 / 1
     - +0.53
   * - sf_1v62_0C
     - 0
     - 1.89
     - 5.20
     - -1.25
     - -1.50
     - 0 / 0 / 0
     - -1.47
   * - sf_1v62_70C
     - 0
     - 1.87
     - 4.10
     - -2.02
     - -2.23
     - 0 / 0 / 0
     - -2.23
   * - sf_1v98_70C
     - 0
     - 2.10
     - 4.11
     - -1.11
     - -1.32
     - 0 / 0 / 0
     - -1.31
   * - ss_1v62_0C_rclow
     - 0
     - 1.95
     - 5.91
     - -1.01
     - -1.28
     - 0 / 0 / 0
     - -1.28
   * - ss_1v62_70C
     - 0
     - 1.93
     - 4.14
     - -1.70
     - -1.91
     - 0 / 0 / 0
     - -1.90
   * - ss_1v98_0C
     - 0
     - 2.00
     - 5.26
     - -0.01
     - -0.23
     - 0 / 0 / 0
     - -0.22
   * - ss_1v98_70C
     - 0
     - 2.14
     - 4.15
     - -0.97
     - -1.18
     - 0 / 0 / 0
     - -1.14
   * - tt_1v62_27C
     - 0
     - 1.90
     - 4.76
     - -1.56
     - -1.76
     - 0 / 0 / 0
     - -1.76
   * - tt_1v98_27C
     - 0
     - 2.09
     - 4.77
     - -0.81
     - -1.00
     - 0 / 0 / 0
     - -0.98

Three cases fail, where none did on commit 96c3477:

- The saliency bench at ff, 1.62 V, 0 C left SAL low in its frame with H and V
  both 23 mV apart on opposite signs (two counts, after the strobe and before
  the next one). Its held gradients stood 13.7 mV (H) and 11.3 mV (V) at GRAD
  beyond the nominal window edge, 2.6 and 2.2 mV referred, so a comparator
  there trips more than 2.2 mV referred beyond the edge.
- The frame bench at ff, 1.62 V, 0 C and at fs, 1.98 V, 70 C, both at 2.5 nA,
  set every bit right, but in one frame each the decision fell outside the fine
  time steps over the strobe, which the post counts as an error.

The same three cases on commit a55457d, before the switches (``make sim`` of
each), gave no error, and its saliency run at ff, 1.62 V, 0 C held V at
12.7 mV beyond the edge in that frame. A copy of both saliency decks that also
wrote the PR lines shows why: before the switches, the axis edge kicked PR_UP -
PR_DOWN toward the pattern, and over that frame's V integration it read 23.05 to
23.78 mV where the pattern gives 23.00 mV, 0.3 mV more at the bench's reading;
with the switches it reads 22.94 to 22.99 mV. The switches took away an error
that had enlarged every V gradient, and what is left is the comparator's own
trip at that crossing, which the open comparator offset item
(``signoff/pending``, comparator_offset) covers; the row is listed there too
(crossed_decisions).


After the own tails
-------------------

Commit b30ffc9 gave each input pair of the difference circuit its own tail and
dump switches (``doc/failures/difference.rst``), and every receptor output in
the benches now carries the array's switching load. ``make crossed-corners
BENCHES="saliency frame" JOBS=8`` ran again on that commit, on the schematic
netlists with the core's estimated wire loads (V_0 at GRAD in mV, the decision
margin referred, in mV). It printed "cases: 64, failed or incomplete: 0".

.. list-table::
   :header-rows: 1

   * - crossing
     - saliency: wrong decisions
     - decision margin
     - G
     - V_0, H
     - V_0, V
     - frame: wrong bits, 100 pA / 1 nA / 2.5 nA
     - frame: V_0 at 1 nA
   * - ff_1v62_0C
     - 0
     - 1.81
     - 5.23
     - -1.50
     - -1.81
     - 0 / 0 / 0
     - -1.79
   * - ff_1v62_70C
     - 0
     - 2.50
     - 4.12
     - -1.68
     - -1.97
     - 0 / 1 / 0
     - -1.99
   * - ff_1v98_0C
     - 0
     - 2.04
     - 5.24
     - -0.69
     - -1.03
     - 0 / 0 / 0
     - -0.98
   * - ff_1v98_70C_rchigh
     - 0
     - 2.40
     - 3.67
     - -0.80
     - -1.06
     - 0 / 0 / 0
     - -1.03
   * - fs_1v62_0C
     - 0
     - 2.14
     - 5.26
     - -1.29
     - -1.59
     - 0 / 0 / 0
     - -1.62
   * - fs_1v62_70C
     - 0
     - 2.14
     - 4.19
     - -0.61
     - -0.82
     - 0 / 0 / 0
     - -0.95
   * - fs_1v98_70C
     - 0
     - 1.90
     - 4.17
     - +0.77
     - +0.51
     - 0 / 0 / 1
     - +0.49
   * - sf_1v62_0C
     - 0
     - 1.81
     - 5.22
     - -1.16
     - -1.50
     - 0 / 0 / 0
     - -1.48
   * - sf_1v62_70C
     - 0
     - 1.80
     - 4.11
     - -1.92
     - -2.23
     - 0 / 0 / 0
     - -2.24
   * - sf_1v98_70C
     - 0
     - 2.03
     - 4.12
     - -1.00
     - -1.34
     - 0 / 0 / 1
     - -1.32
   * - ss_1v62_0C_rclow
     - 0
     - 1.84
     - 5.94
     - -0.89
     - -1.30
     - 0 / 0 / 0
     - -1.31
   * - ss_1v62_70C
     - 0
     - 1.86
     - 4.15
     - -1.59
     - -1.92
     - 0 / 0 / 0
     - -1.91
   * - ss_1v98_0C
     - 0
     - 1.92
     - 5.28
     - +0.12
     - -0.26
     - 0 / 0 / 0
     - -0.23
   * - ss_1v98_70C
     - 0
     - 2.07
     - 4.16
     - -0.85
     - -1.22
     - 0 / 0 / 0
     - -1.15
   * - tt_1v62_27C
     - 0
     - 1.83
     - 4.77
     - -1.48
     - -1.79
     - 0 / 0 / 0
     - -1.79
   * - tt_1v98_27C
     - 0
     - 2.02
     - 4.79
     - -0.69
     - -1.04
     - 0 / 0 / 0
     - -1.00

The saliency bench now decides every case right at all sixteen crossings,
including ff, 1.62 V, 0 C, where it missed one frame on commit 3ca1281. Its
smallest margin is 1.80 mV referred, at sf, 1.62 V, 70 C. The frame bench
counts one error in each of three cases, at ff, 1.62 V, 70 C (1 nA), sf, 1.98 V,
70 C and fs, 1.98 V, 70 C (2.5 nA), and in each of them every bit is right:
one frame's decision fell outside the fine time steps over the strobe, which
the post counts as an error. That is the same kind of count as on commit
3ca1281 at ff, 1.62 V, 0 C and fs, 1.98 V, 70 C, and the row crossed_decisions
in ``signoff/pending`` stays open for it.

What failed on the way
----------------------

The first sweep of the hold bench, with lvt devices in the PMOS branch of the
hold switch, gave a droop of 81.8 mV at fs_1v62_70C and 8.5 mV at ff_1v62_70C
on the highest held level. That branch is now regular-Vt, which gives the
figures above. The failure and its fix are in ``doc/failures/sample_hold.rst``.
The first look at the frame bench at fs_1v62_0C, before the PMOS branch was
added, gave three wrong bits at each photocurrent, as the design review
records (C1).

Frame bench
-----------

The whole cell, with its photoreceptors and sequencer, at each crossing and at
100 pA, 1 nA and 2.5 nA:

.. list-table::
   :header-rows: 1

   * - crossing
     - wrong bits, 100 pA / 1 nA / 2.5 nA
     - G, 100 pA / 1 nA / 2.5 nA
     - V_0 at GRAD, mV, 100 pA / 1 nA / 2.5 nA
   * - ss_1v62_70C
     - 0 / 0 / 0
     - 4.10 / 4.25 / 4.26
     - -2.66 / -1.79 / -1.96
   * - ss_1v98_70C
     - 0 / 0 / 0
     - 4.10 / 4.24 / 4.26
     - -2.08 / -1.21 / -1.40
   * - ss_1v98_0C
     - 0 / 0 / 0
     - 5.25 / 5.38 / 5.25
     - -0.76 / -0.24 / -0.54
   * - ff_1v98_0C
     - 0 / 0 / 0
     - 5.17 / 5.33 / 5.21
     - -1.22 / -0.69 / -1.01
   * - ff_1v62_0C
     - 0 / 0 / 0
     - 5.20 / 5.35 / 5.24
     - -1.41 / -0.86 / -1.20
   * - ff_1v62_70C
     - 0 / 0 / 0
     - 4.06 / 4.20 / 4.21
     - -2.66 / -1.92 / -2.07
   * - tt_1v62_27C
     - 0 / 0 / 0
     - 4.69 / 4.89 / 4.82
     - -1.92 / -1.20 / -1.52
   * - tt_1v98_27C
     - 0 / 0 / 0
     - 4.72 / 4.88 / 4.80
     - -1.38 / -0.70 / -1.00
   * - sf_1v62_0C
     - 0 / 1 / 1, then 0 / 0 / 0
     - 5.19 / 5.34 / 5.22
     - -2.00 / -1.35 / -1.71
   * - sf_1v62_70C
     - 0 / 0 / 0
     - 4.05 / 4.20 / 4.22
     - -2.92 / -2.12 / -2.25
   * - sf_1v98_70C
     - 0 / 0 / 0
     - 4.05 / 4.20 / 4.22
     - -2.42 / -1.61 / -1.74
   * - fs_1v62_0C
     - 0 / 0 / 0
     - 5.25 / 5.38 / 5.24
     - -0.76 / -0.32 / -0.63
   * - fs_1v62_70C
     - 0 / 0 / 0
     - 4.11 / 4.25 / 4.25
     - -3.67 / -3.15 / -3.26
   * - fs_1v98_70C
     - 0 / 0 / 0
     - 4.12 / 4.26 / 4.26
     - -3.65 / -3.21 / -3.29
   * - ss_1v62_0C_rclow
     - 0 / 0 / 0
     - 5.90 / 6.08 / 5.87
     - -1.53 / -0.95 / -1.39
   * - ff_1v98_70C_rchigh
     - 0 / 0 / 0
     - 3.62 / 3.74 / 3.77
     - -2.88 / -2.33 / -2.41

Every crossing decides every pattern right. At sf_1v62_0C the first sweep
counted one wrong bit at 1 nA and one at 2.5 nA. In both, SAL was right, but
the firing edge of frame 7 came 36 ns earlier than the bench expected and
fell outside its window of fine time steps, which the bench counts as a wrong
decision. The window was widened (``doc/failures/benches.rst``) and the two
runs repeated with 0 wrong bits; the other crossings ran with the narrower
window and none of their edges fell outside it. V_0 stays within -3.7 to
-0.2 mV at GRAD, under 0.9 mV referred.
