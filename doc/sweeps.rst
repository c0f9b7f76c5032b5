Mismatch sweep of the frame bench
=================================

The offset rows of the specification judge the held gradient under uniform
light. This sweep asks the question that a user of the cell cares about: with
every device mismatched, does the whole cell still decide every 4:1 pattern
right? It runs outside CI, because it costs about three CPU hours:

    make frame-mismatch JOBS=8

``scripts/seed_sweep.tcl`` runs the frame bench at the typical corner (tt,
1.80 V, 27 C) and 1 nA through ``scripts/run_bench.tcl`` with ``seed=1`` to
``seed=30``, so each run draws the kit's mismatch for every device afresh, and
writes each seed's figures to ``build/sweep/frame_tt_1v80_27C/results.csv``.
The bench measures G and V_0 in the same run and sets the threshold from them,
as the sign-off does. The netlists are the schematic ones with the core's
estimated wire loads. It ran on commit db983e4 (the frame bench with its wider
fine window; no circuit changed after commit 82b6696). Commits b172f40 and
700117a (the bias leaf's PBIAS capacitor) and 79483af (the difference
circuit's park switch removed) came later, and the sweep was not run again.

Results
-------

All 30 seeds ran, and none made a wrong decision: 0 wrong bits in each of the
ten pattern frames of every seed, and SAL low after CLEAR in every seed. Every
firing edge fell inside its fine time steps.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - largest
   * - wrong salient bits per seed
     - 0
     - 0
     - 0
     - 0
   * - gain G
     - 4.89
     - 0.24
     - 4.47
     - 5.35
   * - V_0 at GRAD, mV
     - -7.8
     - 16.2
     - -38.2
     - +30.6
   * - GRAD_H at 4:1, bright right, V
     - 1.308
     - 0.019
     - 1.265
     - 1.339
   * - GRAD_H at 4:1, bright left, V
     - 0.874
     - 0.015
     - 0.844
     - 0.904
   * - threshold VTH, V
     - 1.198
     - 0.005
     - 1.189
     - 1.207

V_0 here is the whole offset of the cell at GRAD, photoreceptors included, so
its sigma of 16.2 mV is about 3.3 mV referred to the photoreceptor difference
at the mean G. The worst seed sits 38 mV (about 8 mV referred) from VMID, and
its 4:1 patterns still decide right, because a 4:1 ratio gives about 48 mV
referred against the 20 mV threshold. The 30 seeds are far too few to give a
yield, and a seed that erred would have been listed here with its frames.
