* the cell in its place in an array: photodiodes, four neighbours, references and sequencer
* A deck that includes this drives vdd, vdd_nb, vbench, vmid_source, vth, run, shutter, rst_n, the five
* photocurrents into pd, pd_left, pd_right, pd_up, pd_down and the trim pins trim_h4..trim_v0.

.include $ROOT/spice/core.spice
.include $ROOT/spice/bobgrad_cell.spice
.include $ROOT/benches/loads.inc
.include $ROOT/benches/sequencer.inc

xsequencer run shutter rst_n axis integrate reset sample_h sample_v strobe clear vbench sequencer
.include $ROOT/benches/array.inc
