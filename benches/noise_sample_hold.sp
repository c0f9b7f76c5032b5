bobgrad noise: H sample-and-hold at the end of sampling, and its follower in hold

.param vmid_level=1.1
.csparam vmid_level={vmid_level}
.include $ROOT/spice/core.spice

* supply, bias and references
vdd vdd 0 {vdd}
iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
vvmid vmid 0 {vmid_level}
vvth vth 0 {vmid_level+0.1}
vlow low 0 0
vhigh high 0 {vdd}
vpr pr 0 0.9

* Two cores side by side. Core s sits in cycle 6 (H samples a held INT, pair off),
* core h in cycle 15 (both hold, the comparators track GRAD). INT is held by a
* quiet source in both, so only the sample-and-hold's own noise is seen.
xdrivers_s low low low high low low low
+ axis_t_s axis_b_s integrate_t_s integrate_b_s reset_t_s reset_b_s
+ sample_h_t_s sample_h_b_s sample_v_t_s sample_v_b_s strobe_t_s strobe_b_s clear_t_s clear_b_s vdd 0 drivers
vint_s int_s 0 dc {vmid_level} ac 0
xs pr pr pr pr vmid int_s grad_h_s grad_v_s grad_h_s grad_v_s
+ axis_t_s axis_b_s integrate_t_s integrate_b_s reset_t_s reset_b_s
+ sample_h_t_s sample_h_b_s sample_v_t_s sample_v_b_s
+ low low low low low low low low low low nbias pbias vdd 0 core
xsaliency_s grad_h_s grad_v_s vmid vth axis_t_s sample_v_b_s strobe_t_s strobe_b_s clear_t_s clear_b_s sal_s vdd 0 saliency
cw_grad_h_s grad_h_s 0 3f
cw_grad_v_s grad_v_s 0 3f
creadout_h_s grad_h_s 0 100f
creadout_v_s grad_v_s 0 100f

xdrivers_h high low low low low low low
+ axis_t_h axis_b_h integrate_t_h integrate_b_h reset_t_h reset_b_h
+ sample_h_t_h sample_h_b_h sample_v_t_h sample_v_b_h strobe_t_h strobe_b_h clear_t_h clear_b_h vdd 0 drivers
vint_h int_h 0 {vmid_level}
xh pr pr pr pr vmid int_h grad_h_h grad_v_h grad_h_h grad_v_h
+ axis_t_h axis_b_h integrate_t_h integrate_b_h reset_t_h reset_b_h
+ sample_h_t_h sample_h_b_h sample_v_t_h sample_v_b_h
+ low low low low low low low low low low nbias pbias vdd 0 core
xsaliency_h grad_h_h grad_v_h vmid vth axis_t_h sample_v_b_h strobe_t_h strobe_b_h clear_t_h clear_b_h sal_h vdd 0 saliency
cw_grad_h_h grad_h_h 0 3f
cw_grad_v_h grad_v_h 0 3f
creadout_h_h grad_h_h 0 100f
creadout_v_h grad_v_h 0 100f

* Each hold node of core h floats in hold and has no operating point of its own,
* so a quiet source holds it. A top-level element may name a node inside a
* subcircuit instance in ngspice, which is how these reach it. The control block
* moves them until GRAD sits at VMID.
vhold_h xh.xhold_h.hold 0 dc 0.7 ac 0
vhold_v xh.xhold_v.hold 0 dc 0.7

.control
* hold levels for GRAD at VMID, from the follower's own slope
op
repeat 3
  let shift_h = vmid_level - v(grad_h_h)
  let shift_v = vmid_level - v(grad_v_h)
  let hold_h = v(xh.xhold_h.hold) + shift_h
  let hold_v = v(xh.xhold_v.hold) + shift_v
  alter vhold_h dc = $&hold_h
  alter vhold_v dc = $&hold_v
  op
end
echo "vmid_v = $&v(vmid)"
echo "held_grad_h_v = $&v(grad_h_h)"
echo "held_grad_v_v = $&v(grad_v_h)"
echo "sampled_grad_h_v = $&v(grad_h_s)"
echo "sampled_hold_v = $&v(xs.xhold_h.hold)"

* follower gain, HOLD to GRAD, while sampling
alter @vint_s[acmag] = 1
ac lin 1 1k 1k
let follower_gain = abs(v(grad_h_s)) / abs(v(xs.xhold_h.hold))
echo "follower_gain = $&follower_gain"
alter @vint_s[acmag] = 0

* capacitance at the hold node, in hold
alter @vhold_h[acmag] = 1
ac lin 1 100k 100k
let hold_capacitance = abs(imag(i(vhold_h))) / (2 * pi * 100e3)
echo "hold_capacitance_f = $&hold_capacitance"
alter @vhold_h[acmag] = 0

* the hold node at the end of sampling: OTA, switches and C_hold
noise v(xs.xhold_h.hold) vint_s dec 20 1 1e9
echo "sampled_band_v = $&onoise_total"
setplot previous
wrdata sampled.txt onoise_spectrum

* GRAD in hold: follower and its current source, loaded by the tracking comparators
noise v(grad_h_h) vhold_h dec 20 1 1e9
echo "follower_band_v = $&onoise_total"
setplot previous
wrdata follower.txt onoise_spectrum
.endc
.end
