Layout failures
===============

Devices off their computed place
--------------------------------

The kit's generator centres the bounding box of a device, not its channel. A
device with a gate contact on one side only therefore came out about 0.15 um
away from where the script computed its columns and pads, and some vias landed
half off their pads. The script now reads the channel of each generated cell
(the gate layers) and moves the instance so that the channel centre is where it
was asked for.

Instances lost after the first device
-------------------------------------

``cellname list self`` returns the cell created last, which after a generator
call is the new device and not the cell being drawn. Every later ``select cell``
then failed with "Couldn't find a cell use". The script now keeps the name of the
cell it draws in (``edit``) and reloads that one.

Alternating gate contacts on short multi-finger devices
-------------------------------------------------------

Below L 0.26 um the generator puts the gate contacts of a multi-finger device on
alternate sides, whatever ``topc`` and ``botc`` say. The integrate and axis
switches of each trim branch were first drawn as one two-finger device and got
one gate pad on each side. They are now single-finger devices joined by short
metal 1 bridges.

Notches beside diode columns
----------------------------

Extending a diode column on metal 1 into its gate bar left a 0.05 um notch
against the neighbouring gate pad, which Magic reports as a metal 1 spacing
error. The extension is now widened over the pad beside it.

Shorts found by LVS
-------------------

The first extractions had these shorts, each from two metal 2 wires that crossed
or from local interconnect that touched a pad: SAMPLE_T and PBIAS where a riser
crossed the bus above the sample-and-hold, MID and SAMPLE_T on the clamp (its
column and gate stub 0.22 um apart), TRIM_V4 and VDD where a supply escape on
local interconnect touched the gate pad of the V inverter, and MIRROR and INT
where the MIRROR riser crossed the INT track over the pair. Each was mended by
moving the riser, turning the device round or taking the connection on another
layer, and LVS has matched since.

Hold pedestal grown by the routing
----------------------------------

On the first extracted core the hold bench printed a pedestal of 4.13 mV at GRAD
at tt, against 1.40 mV on the schematic netlists. SAMPLE_T ran in a metal 1 track
next to the HOLD track and up a riser beside the HOLD stub, which put 0.7 fF
between them. SAMPLE_T now leaves the switch gates along the bottom of the
sample-and-hold and rises to the clamp far from HOLD, and MID rises from the far
side of the T-switch. The coupling is under 0.1 fF and the pedestal is 2.36 mV
at tt.

Capacitor contact strip in the way
----------------------------------

The generated cap_mim_m3_1 has its bottom-plate contact strip (via3 and metal 4)
on its right. On the hold capacitors that strip crossed the metal 4 straps from
the top plates to their islands. Both hold capacitors are now mirrored, so the
strip is on their left.

Islands in the VSS plane
------------------------

The first metal 3 islands that bring the top plates down were 0.38 um squares
0.3 um from the plane. Both DRC decks refused them (metal 3 area under
0.24 um2, and 0.4 um spacing to metal 3 wider than 3 um). The islands are now
0.5 um squares cut 0.45 um clear of the plane.

Old geometry drawn over
-----------------------

While iterating, ``load`` of a cell whose .mag was already on disk drew the new
layout on top of the old one, and DRC reported errors of shapes no longer in the
script. The Makefile now empties build/layout before Magic runs, and the script
deletes its own cells first.

Dummy gate contact against the guard ring
-----------------------------------------

The right-hand dummy beside the cascodes has its gate contact on top, and the
first ring around the pair and cascode rows passed 0.2 um above it. Magic
reported poly contact and tap spacing errors there, and LVS an open poly contact
for want of npc. The ring now runs 0.35 um higher. The dummy keeps its contact on
top because the VMID bar passes under it.

Follower drain beside the switch stubs
--------------------------------------

With the new p branch clamp between the wells, the follower moved right, and its
drain stub down to the substrate ring ran 0.1 um from the OUT and MIDN stubs of
the n branch (met2.2 in both decks). The drain now joins the clamp's source
column on metal 2 in the PMOS row, and that column reaches the ring on local
interconnect.

Layout variable reused across blocks
------------------------------------

The core stacks the blocks by the sample-and-hold's SAMPLE_B level, which the
script first read from the variable ``ysb``. The difference section sets ``ysb``
again for its SIGN_B_H track, so the core came out 91 um high and LVS found INT
and VSS shorted. The core now reads the level from the sample-and-hold's pin
table (``shpin``).

C_int island on a port line
---------------------------

Once the sample-and-holds got lower, the C_int island at a fixed height on the INT
trunk landed on the PR_LEFT line, and LVS reported PR_LEFT and INT shorted. The
island is now placed relative to the difference circuit, between its port lines.

HOLD_H strap beside C_hold V
----------------------------

At the lower height the strap from C_hold H to its island ran 0.45 um above the
top plate of C_hold V. Both decks reported metal 4 spacing errors, and the
extraction put 1.0 fF between HOLD_H and HOLD_V, enough for a V sample to move
the held H value by about 0.5 mV at GRAD. The island and the strap now sit 2.6 um
above the H track, and the two hold nodes share 0.42 fF.

Supply ripple through the PBIAS wiring
--------------------------------------

On the extracted core the hold_loop bench gave a VDD to GRAD transfer at 1 MHz
of -24.4 dB while sampling and -28.7 dB while holding (tt_1v80_27C), against
-35.7 and -41.6 dB on the schematic netlists, and the ripple bench missed the
100 mV stretch row there (1.28 mV, limit 1 mV). Runs of the same deck with
capacitors removed from a copy of the extracted netlist put most of it on PBIAS,
whose wiring to VSS alone cost 4.5 dB.

Cause: the follower sources and the reference chain of both sample-and-holds
are PMOS devices that hang from VDD, so PBIAS must follow VDD. The wiring of
PBIAS in the core to VSS and to quiet nets formed a divider against the bias
leaf's 295 fF from PBIAS to VDD.

Attempt 1, layout: a VDD strip on metal 2 now covers each sample-and-hold's
PBIAS line, and a VDD strip on metal 3 covers the PBIAS trunk in a slot of the
VSS plane. PBIAS went from 11.5 to 7.7 fF to VSS, and the transfer to -25.4 and
-30.0 dB. The stretch row stayed missed (1.28 mV at tt).

Attempt 2, circuit: the bias leaf's PBIAS capacitor grew from 12 by 12 um to
20 by 20 um of MIM (295 to 812 fF). The extracted transfer is now -28.9 and
-34.7 dB at tt, and the ripple bench on the extracted core gives 0.823, 0.855
and 0.908 mV at tt, ss and ff for the 100 mV row.

Attempt 3, circuit: removing the difference circuit's park switch (a later
repair of V_0) raised the 100 mV row at ff to 1.10 mV in the sign-off run of
that commit. The PBIAS capacitor grew again, to 28 by 28 um (1585 fF), and the
ripple bench on the extracted core gave 0.909 mV at ff and 0.803 mV at ss. The
margin at ff is 9 %.

MIRROR riser across the H inverter's lines
------------------------------------------

When the drain switches moved MCASA to the middle of the cascode row, its drain
column (MIRROR) first rose on metal 2 straight to the mirror's gate bar at
x = 19.5 um. There it crossed the metal 2 lines of SIGN_B_H and TRIM_H4 that run
from the left spines to the H sign inverter, and LVS found MIRROR, TRIM_H4 and
both sign nets as one. MIRROR now goes up to its metal 1 track over the cascodes
and rises to the mirror 0.8 um to the right, clear of those lines.

Dump gate line on local interconnect beside PR_RIGHT
----------------------------------------------------

The first drawing of the dump switches took AXIS_T to the H dump gates on local
interconnect for 11.5 um along the switch row. Magic's extraction of that core
gave it 0.081 fF to PR_RIGHT, which an AXIS edge would put on the H inputs as
the earlier gate lines beside the PR gate line did. The dump gates are now
reached from two metal 1 lines above the row, with only short local
interconnect stubs down to their contacts. Against the core before the dump
switches, the difference of AXIS coupling between the two PR lines of each
pair went from -0.035 to -0.015 fF on H and from +0.020 to +0.006 fF on V
(Magic extractions of both layouts outside the sign-off, made while drawing
commit b30ffc9).
