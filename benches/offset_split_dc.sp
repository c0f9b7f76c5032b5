* bobgrad offset split: operating points of one receptor and the core with a gate shifted

.param iph=1e-9
.param vmid_level=1.1
.include $ROOT/spice/core.spice
.include $ROOT/benches/loads.inc

* supply, bias and the switch phases of cycles 2 to 5, H pair integrating and sampling
vdd vdd 0 {vdd}
iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
vvmid vmid 0 {vmid_level}
vaxis axis 0 0
vintegrate integrate 0 {vdd}
vreset reset 0 0
vsample_h sample_h 0 {vdd}
vsample_v sample_v 0 0
vlow low 0 0
xdrivers axis integrate reset sample_h sample_v low low
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers

* one receptor with the load of four pairs
xreceptor pd pr pbias_pr vdd 0 photoreceptor
xdiode 0 pd sky130_fd_pr__photodiode area=100 perim=40
iph pd 0 {iph}
xload pr 0 vdd vmid vdd 0 receptor_load

* pair inputs from quiet sources at the receptor's level at 1 nA
vright pr_right 0 0.9
vleft pr_left 0 0.9
vup pr_up 0 0.9
vdown pr_down 0 0.9

* INT held at VMID, so the pair's offset shows as a current into vint
vint int 0 {vmid_level}

xcore pr_left pr_right pr_up pr_down vmid int grad_h grad_v grad_h grad_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ low low low low low low low low low low nbias pbias vdd 0 core
cw_grad_h grad_h 0 3f
cw_grad_v grad_v 0 3f

* Each shift moves the pair current by a few nA, so the tolerance sits well under it.
.option reltol=1e-5

.control
op
let level = v(pr)
alter vright dc = $&level
alter vleft dc = $&level
alter vup dc = $&level
alter vdown dc = $&level
echo "pair_input_v = $&level"
* shift runs
.endc
.end
