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
