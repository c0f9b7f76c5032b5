* the cell in its place in an array, its control lines from the frame table
* A deck that includes this drives vdd, vdd_nb, vbench, vmid_source, vth, the five
* photocurrents into pd, pd_left, pd_right, pd_up, pd_down and the trim pins
* trim_h4..trim_v0, and places one frame_table on the lines axis, integrate, reset,
* sample_h, sample_v, strobe and clear.

.include $ROOT/spice/core.spice
.include $ROOT/spice/bobgrad_cell.spice
.include $ROOT/benches/loads.inc
.include $ROOT/benches/frame_table.inc
.include $ROOT/benches/array.inc
