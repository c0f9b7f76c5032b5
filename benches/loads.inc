* bench loads that stand for the rest of the array

* One input pair of a neighbour's difference circuit as the leaf has it: its own
* 100 nA tail, drain switches to its cascodes while ON is high, and dump switches
* to VDD while OFF is high. LINE is the receptor output under load and OTHER the
* pair's other input.
.subckt pair_load LINE OTHER ON OFF VMID VDD VSS
itail source VSS 100n
xline drain_line LINE source VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xother drain_other OTHER source VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xswitch_line cascode_line ON drain_line VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_other cascode_other ON drain_other VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_line VDD OFF drain_line VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_other VDD OFF drain_other VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_line VDD VMID cascode_line VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcascode_other VDD VMID cascode_other VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends pair_load

* the other cells' AXIS phases, as their own drivers give them
.subckt neighbour_axis AXIS AXIS_T AXIS_B VDD
baxis_t AXIS_T 0 v=v(AXIS)
baxis_b AXIS_B 0 v=v(VDD)-v(AXIS)
.ends neighbour_axis

* The other input of every neighbour pair on a line is a slow copy of that line.
* It stands at the line's level, as a receptor next to it would in a smooth
* scene, and it does not follow the line within a frame (100 us).
.subckt other_input LINE OTHER
ecopy copy 0 LINE 0 1
rcopy copy OTHER 100meg
ccopy OTHER 0 1p
.ends other_input

* the four pairs that one photoreceptor output drives in an array, two on each
* axis, and its wire
.subckt receptor_load PR AXIS_T AXIS_B VMID VDD VSS
xother PR other other_input
x1 PR other AXIS_T AXIS_B VMID VDD VSS pair_load
x2 PR other AXIS_T AXIS_B VMID VDD VSS pair_load
x3 PR other AXIS_B AXIS_T VMID VDD VSS pair_load
x4 PR other AXIS_B AXIS_T VMID VDD VSS pair_load
cwire PR VSS 20f
.ends receptor_load

* A receptor output that also feeds this cell's own pair carries three more: one
* on the axis that reads it here (ALONG, the AXIS phase of that axis) and two on
* the other.
.subckt neighbour_load PR ALONG ACROSS VMID VDD VSS
xother PR other other_input
x1 PR other ALONG ACROSS VMID VDD VSS pair_load
x2 PR other ACROSS ALONG VMID VDD VSS pair_load
x3 PR other ACROSS ALONG VMID VDD VSS pair_load
cwire PR VSS 20f
.ends neighbour_load
