* bench loads that stand for the rest of the array

* one input device of a neighbour's difference pair, as it sits while its pair integrates
.subckt pair_load G VDD VSS w=4 l=4
xm VDD G source VSS sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
itail source VSS 50n
.ends pair_load

* the four pairs that one photoreceptor output drives in an array, and its wire
.subckt receptor_load PR VDD VSS
x1 PR VDD VSS pair_load
x2 PR VDD VSS pair_load
x3 PR VDD VSS pair_load
x4 PR VDD VSS pair_load
cwire PR VSS 20f
.ends receptor_load

* a receptor output that also feeds this cell's own pair carries three more pairs
.subckt neighbour_load PR VDD VSS
x1 PR VDD VSS pair_load
x2 PR VDD VSS pair_load
x3 PR VDD VSS pair_load
cwire PR VSS 20f
.ends neighbour_load
