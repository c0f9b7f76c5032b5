bobgrad noise: difference circuit integrating on the H pair, pair balanced, INT held at VMID

.param vmid_level=1.1
.include $ROOT/spice/core.spice
.include $ROOT/benches/loads.inc

* supply, bias and switch phases of cycles 2 to 5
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

* a receptor at 1 nA, only to set the level of the pair inputs
xreceptor pd pr pbias_pr vdd 0 photoreceptor
xdiode 0 pd sky130_fd_pr__photodiode area=100 perim=40
iph pd 0 1n
xload pr 0 vdd vmid vdd 0 receptor_load

* pair inputs from quiet sources at that level, H pair driven differentially
vright pr_right 0 dc 0.9 ac 0.5
vleft pr_left 0 dc 0.9 ac 0.5 180
vup pr_up 0 0.9
vdown pr_down 0 0.9

* INT held at VMID, its current read as a voltage by hprobe (1 V per A)
vint int 0 dc {vmid_level} ac 0
hprobe probe 0 vint 1

* the core, both hold loops closed as in the cell, H sampling; the saliency
* block loads GRAD, not INT, and is left out
xcore pr_left pr_right pr_up pr_down vmid int grad_h grad_v grad_h grad_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ low low low low low low low low low low nbias pbias vdd 0 core
cw_grad_h grad_h 0 3f
cw_grad_v grad_v 0 3f

.control
op
let level = v(pr)
alter vright dc = $&level
alter vleft dc = $&level
alter vup dc = $&level
alter vdown dc = $&level
op
echo "pair_input_v = $&v(pr_right)"
echo "grad_h_v = $&v(grad_h)"
echo "int_current_a = $&i(vint)"

* transconductance from PR_RIGHT - PR_LEFT to INT
ac lin 1 1k 1k
let transconductance = abs(i(vint))
echo "transconductance_s = $&transconductance"

* capacitance at INT
* At 100 kHz the admittance of INT is its capacitance to well within 1 %.
alter @vright[acmag] = 0
alter @vleft[acmag] = 0
alter @vint[acmag] = 1
ac lin 1 100k 100k
let int_capacitance = abs(imag(i(vint))) / (2 * pi * 100e3)
echo "int_capacitance_f = $&int_capacitance"
alter @vint[acmag] = 0

* output current noise at INT
noise v(probe) vright dec 20 1 1e9
echo "pair_band_a = $&onoise_total"
setplot previous
wrdata difference.txt onoise_spectrum
.endc
.end
