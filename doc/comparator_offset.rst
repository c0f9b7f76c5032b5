Comparator offset
=================

The saliency block decides with four StrongARM comparators, one for each edge
of the window (upper and lower, horizontal and vertical). Each one sees its
gradient only through a 4 by 4 um MIM sampling capacitor. While the hold loops
are open in cycle 15 the bottom plate follows GRAD and the reference plate
follows VTH or VMID. At the strobe both bottom plates move to VMID or VTH, and
the input pair compares the two steps. The offset of an edge is therefore set
by the input pair (nfet_01v8, W 4 um, L 0.5 um, two fingers), the latch
devices and the two sampling capacitors, and it is divided by the share of
the sampling capacitor in the gate node before it reaches GRAD.

We refer every offset to the photoreceptor difference by dividing it by the
gain G of the difference circuit, as the threshold itself is referred.

Method
------

``make comparator-offset`` runs ``tclsh scripts/comparator_offset.tcl -samples
30 -jobs 2`` on the schematic netlists at the typical corner (tt, 1.80 V,
27 C). It first runs the saliency bench at that corner without mismatch to get
G and the rise of FIRE after the strobe. It sets the window to 20 mV times G
at GRAD and places 0.5 ns time steps over 60 ns from 21 ns before that rise
of FIRE. Then, for seeds 1 to 30 of the kit's mismatch, it composes a deck
through ``project::compose`` in ``scripts/project.tcl``, as
``scripts/run_bench.tcl`` does, and simulates the saliency block behind the
two real sample-and-holds. Each seed walks a staircase of held gradients: 27
levels 2 mV apart at GRAD across each edge, sampled, held, tracked for 1 us
and strobed as in cycles 15 and 16, 54 strobes in all. The trip of an edge is
the midpoint between the last step called inside and the first called outside,
taken against the gradient measured at the plates just before the strobe, so
the offset of the sample-and-hold does not enter. A seed whose decisions are
not monotonic, whose staircase never crosses, or whose firing edge falls more
than 16 ns before or 9 ns after that of the saliency bench fails the run.

The 2 mV steps are 0.43 mV referred, which adds about 0.12 mV in quadrature
to each spread.

Results
-------

These results predate commits b172f40 and 700117a (the bias leaf's PBIAS
capacitor) and 79483af (the difference circuit's park switch removed, which
lowered G by about 5 %); the run was not repeated after them.

Schematic, typical corner, seeds 1 to 30, G = 4.662 from the saliency bench
of the same run. Offsets are in mV referred to the photoreceptor difference,
positive where an edge trips beyond its place.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Edge
     - Mean
     - Sigma
     - Largest of the 30
   * - GRAD_H above VTH
     - -0.22
     - 1.04
     - -2.44
   * - GRAD_H below 2 VMID - VTH
     - +0.66
     - 1.15
     - +2.54
   * - GRAD_V above VTH
     - +0.12
     - 1.15
     - +2.47
   * - GRAD_V below 2 VMID - VTH
     - +0.48
     - 1.31
     - +4.20

Pooled over the four edges the sigma is 1.17 mV referred, about 5.4 mV at
GRAD. The run took 99 CPU minutes (56 minutes on two cores of a shared
machine). All 30 seeds decided monotonically and fired inside their fine
steps.

The decision error budget gives the comparators 3 mV at three sigma, that is a sigma of 1 mV
referred. Every edge is above that by 4 to 31 %, so the comparator share of the
decision error budget is 3.1 to 3.9 mV at three sigma. This is open. By hand from
the kit's AVT, the input pair alone gives 3.4 mV at the gates, about 0.75 mV
referred, so the latch devices (nfet_01v8 1 by 0.3 um and pfet_01v8_lvt 1 by
0.35 um) are the likely rest. ``make offset-split`` has since split it by
device (the decision error budget, section "Offset split by device"). In its
run on commit 6e000c0, referred through the G of the schematic offset bench
(4.83 at tt), each input device gives 0.57 mV at tt and each latch PMOS 0.31 to
0.36 mV (0.45 mV at ff), 0.98 mV for the edge in all, a little below the
measured range, which was referred through G = 4.662. A
larger input pair gains more before the latch regenerates, and larger latch
devices have less mismatch themselves; either one has to be checked again
against the window edges at every corner.

Not run
-------

Mismatch was run at the typical corner only. The staircase does not include
the mismatch of the difference circuit or the photoreceptors, which the offset
bench covers, nor the offset of the sample-and-holds, which is read out at the
plates.
