* bobgrad saliency bench: decisions 3 mV either side of the threshold on gradients made by the core

.param vmid_level=1.1
.param prcm=0.9
.param t0=28u
.param tf=20u
.param e=0.1u
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam tf={tf}
.csparam calibrated={t0+2*tf-0.5u}
.csparam cleared_start={t0-tf}
.csparam cleared_at={t0+12*tf+3u}
.csparam tstop={t0+12*tf+3.5u}

.include $ROOT/spice/core.spice
.include $ROOT/benches/sequencer.inc

* supplies and references, rising together from 0 V
vdd vdd 0 pwl(0 0 5u {vdd})
vsal vdd_sal 0 pwl(0 0 5u {vdd})
vbench vbench 0 pwl(0 0 5u {vdd})
vvmid vmid_source 0 pwl(0 0 5u {vmid_level})
rvmid vmid_source vmid 1k
iiref vbench iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias

* threshold, set once the gain is known
vvth vth_rise 0 {vmid_level+0.108}
vvth_ramp vth_source vth_rise pwl(0 {-vmid_level-0.108} 5u 0)
rvth vth_source vth 1k

* sequencer, one frame every tf with the clock running throughout, CLEAR again at the end
* A frame spans 20 clock periods, so every strobe keeps the same phase to the clock.
vrun run 0 {vdd}
vrst rst_n 0 pwl(0 0 6u 0 6.002u {vdd} {t0+12*tf+2u} {vdd} {t0+12*tf+2.002u} 0)
* The first frame, at t0 - tf, only settles the core: the first integration after
* start-up leaves GRAD about 0.9 mV from where every later one does.
vshutter shutter 0 pulse(0 {vdd} {t0-tf} 2n 2n 2u {tf})
xsequencer run shutter rst_n axis integrate reset sample_h sample_v strobe clear vbench sequencer
xdrivers axis integrate reset sample_h sample_v strobe clear
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers

* core with trim code 00000, and the saliency block on its own supply for the energy
vlow low 0 0
xcore pr_left pr_right pr_up pr_down vmid int grad_h grad_v grad_h grad_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ low low low low low low low low low low nbias pbias vdd 0 core
xsaliency grad_h grad_v vmid vth axis_t sample_v_b strobe_t strobe_b clear_t clear_b sal vdd_sal 0 saliency
csal sal 0 20f
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f

* the estimated wire loads of the cell
cw_nbias nbias 0 4f
cw_pbias pbias 0 4f
cw_axis_t axis_t 0 4f
cw_axis_b axis_b 0 4f
cw_integrate_t integrate_t 0 4f
cw_integrate_b integrate_b 0 4f
cw_reset_t reset_t 0 4f
cw_reset_b reset_b 0 4f
cw_sample_h_t sample_h_t 0 4f
cw_sample_h_b sample_h_b 0 4f
cw_sample_v_t sample_v_t 0 4f
cw_sample_v_b sample_v_b 0 4f
cw_strobe_t strobe_t 0 3f
cw_strobe_b strobe_b 0 3f
cw_clear_t clear_t 0 3f
cw_clear_b clear_b 0 3f
cw_grad_h grad_h 0 3f
cw_grad_v grad_v 0 3f

* patterns: PR differences in volts, right - left and up - down
* Frames 0 and 1 measure the gain. Frames 2 to 9 alternate between 3 mV outside
* the 20 mV window on both axes (23 mV, every sign combination) and 3 mV inside it
* on one axis (17 mV), each window edge once. Frames 10 and 11 take the held
* gradients to about 1.4 and 0.8 V, where the sampling capacitors settle slowest.
.param dh0=-0.002 dv0=-0.002
.param dh1=0.002 dv1=0.002
.param dh2=0.023 dv2=0.023
.param dh3=0.017 dv3=0.023
.param dh4=-0.023 dv4=-0.023
.param dh5=-0.017 dv5=-0.023
.param dh6=0.023 dv6=-0.023
.param dh7=0.023 dv7=-0.017
.param dh8=-0.023 dv8=0.023
.param dh9=-0.023 dv9=0.017
.param dh10=0.15 dv10=-0.15
.param dh11=-0.15 dv11=0.15

* neighbour outputs through their source impedance and array load, each pattern
* applied at its own shutter edge, after the strobe of the frame before
vpr_right pr_right_source 0 pwl(0 {prcm+0.5*dh0}
+ {t0+1*tf} {prcm+0.5*dh0} {t0+1*tf+e} {prcm+0.5*dh1} {t0+2*tf} {prcm+0.5*dh1} {t0+2*tf+e} {prcm+0.5*dh2}
+ {t0+3*tf} {prcm+0.5*dh2} {t0+3*tf+e} {prcm+0.5*dh3} {t0+4*tf} {prcm+0.5*dh3} {t0+4*tf+e} {prcm+0.5*dh4}
+ {t0+5*tf} {prcm+0.5*dh4} {t0+5*tf+e} {prcm+0.5*dh5} {t0+6*tf} {prcm+0.5*dh5} {t0+6*tf+e} {prcm+0.5*dh6}
+ {t0+7*tf} {prcm+0.5*dh6} {t0+7*tf+e} {prcm+0.5*dh7} {t0+8*tf} {prcm+0.5*dh7} {t0+8*tf+e} {prcm+0.5*dh8}
+ {t0+9*tf} {prcm+0.5*dh8} {t0+9*tf+e} {prcm+0.5*dh9} {t0+10*tf} {prcm+0.5*dh9} {t0+10*tf+e} {prcm+0.5*dh10}
+ {t0+11*tf} {prcm+0.5*dh10} {t0+11*tf+e} {prcm+0.5*dh11})
vpr_left pr_left_source 0 pwl(0 {prcm-0.5*dh0}
+ {t0+1*tf} {prcm-0.5*dh0} {t0+1*tf+e} {prcm-0.5*dh1} {t0+2*tf} {prcm-0.5*dh1} {t0+2*tf+e} {prcm-0.5*dh2}
+ {t0+3*tf} {prcm-0.5*dh2} {t0+3*tf+e} {prcm-0.5*dh3} {t0+4*tf} {prcm-0.5*dh3} {t0+4*tf+e} {prcm-0.5*dh4}
+ {t0+5*tf} {prcm-0.5*dh4} {t0+5*tf+e} {prcm-0.5*dh5} {t0+6*tf} {prcm-0.5*dh5} {t0+6*tf+e} {prcm-0.5*dh6}
+ {t0+7*tf} {prcm-0.5*dh6} {t0+7*tf+e} {prcm-0.5*dh7} {t0+8*tf} {prcm-0.5*dh7} {t0+8*tf+e} {prcm-0.5*dh8}
+ {t0+9*tf} {prcm-0.5*dh8} {t0+9*tf+e} {prcm-0.5*dh9} {t0+10*tf} {prcm-0.5*dh9} {t0+10*tf+e} {prcm-0.5*dh10}
+ {t0+11*tf} {prcm-0.5*dh10} {t0+11*tf+e} {prcm-0.5*dh11})
vpr_up pr_up_source 0 pwl(0 {prcm+0.5*dv0}
+ {t0+1*tf} {prcm+0.5*dv0} {t0+1*tf+e} {prcm+0.5*dv1} {t0+2*tf} {prcm+0.5*dv1} {t0+2*tf+e} {prcm+0.5*dv2}
+ {t0+3*tf} {prcm+0.5*dv2} {t0+3*tf+e} {prcm+0.5*dv3} {t0+4*tf} {prcm+0.5*dv3} {t0+4*tf+e} {prcm+0.5*dv4}
+ {t0+5*tf} {prcm+0.5*dv4} {t0+5*tf+e} {prcm+0.5*dv5} {t0+6*tf} {prcm+0.5*dv5} {t0+6*tf+e} {prcm+0.5*dv6}
+ {t0+7*tf} {prcm+0.5*dv6} {t0+7*tf+e} {prcm+0.5*dv7} {t0+8*tf} {prcm+0.5*dv7} {t0+8*tf+e} {prcm+0.5*dv8}
+ {t0+9*tf} {prcm+0.5*dv8} {t0+9*tf+e} {prcm+0.5*dv9} {t0+10*tf} {prcm+0.5*dv9} {t0+10*tf+e} {prcm+0.5*dv10}
+ {t0+11*tf} {prcm+0.5*dv10} {t0+11*tf+e} {prcm+0.5*dv11})
vpr_down pr_down_source 0 pwl(0 {prcm-0.5*dv0}
+ {t0+1*tf} {prcm-0.5*dv0} {t0+1*tf+e} {prcm-0.5*dv1} {t0+2*tf} {prcm-0.5*dv1} {t0+2*tf+e} {prcm-0.5*dv2}
+ {t0+3*tf} {prcm-0.5*dv2} {t0+3*tf+e} {prcm-0.5*dv3} {t0+4*tf} {prcm-0.5*dv3} {t0+4*tf+e} {prcm-0.5*dv4}
+ {t0+5*tf} {prcm-0.5*dv4} {t0+5*tf+e} {prcm-0.5*dv5} {t0+6*tf} {prcm-0.5*dv5} {t0+6*tf+e} {prcm-0.5*dv6}
+ {t0+7*tf} {prcm-0.5*dv6} {t0+7*tf+e} {prcm-0.5*dv7} {t0+8*tf} {prcm-0.5*dv7} {t0+8*tf+e} {prcm-0.5*dv8}
+ {t0+9*tf} {prcm-0.5*dv8} {t0+9*tf+e} {prcm-0.5*dv9} {t0+10*tf} {prcm-0.5*dv9} {t0+10*tf+e} {prcm-0.5*dv10}
+ {t0+11*tf} {prcm-0.5*dv10} {t0+11*tf+e} {prcm-0.5*dv11})
rpr_right pr_right_source pr_right 10k
rpr_left pr_left_source pr_left 10k
rpr_up pr_up_source pr_up 10k
rpr_down pr_down_source pr_down 10k
cpr_right pr_right 0 190f
cpr_left pr_left 0 190f
cpr_up pr_up 0 190f
cpr_down pr_down 0 190f

* Fine steps over each firing edge. A StrongARM near balance regenerates within a
* nanosecond, and a longer step can leave it at its midpoint, so each of these
* unloaded trains puts a breakpoint every 0.5 ns over 50 ns. They start mid-frame
* and are moved onto the firing edge once frame 1 has shown where it lies; a pulse
* source takes a later start only if it meets its old one first.
vfine2 fine2 0 pulse(0 1m {t0+2*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine3 fine3 0 pulse(0 1m {t0+3*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine4 fine4 0 pulse(0 1m {t0+4*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine5 fine5 0 pulse(0 1m {t0+5*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine6 fine6 0 pulse(0 1m {t0+6*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine7 fine7 0 pulse(0 1m {t0+7*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine8 fine8 0 pulse(0 1m {t0+8*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine9 fine9 0 pulse(0 1m {t0+9*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine10 fine10 0 pulse(0 1m {t0+10*tf+10u} 0.5n 0.5n 0.5n 2n 25)
vfine11 fine11 0 pulse(0 1m {t0+11*tf+10u} 0.5n 0.5n 0.5n 2n 25)

.control
save v(sal) v(grad_h) v(grad_v) v(vmid) v(vth) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
+ v(xsaliency.fire) v(xsaliency.x_hh.bx) v(xsaliency.x_vh.bx) i(vsal)
+ v(xsaliency.hh_yes) v(xsaliency.hh_no) v(xsaliency.hl_yes) v(xsaliency.hl_no)
+ v(xsaliency.vh_yes) v(xsaliency.vh_no) v(xsaliency.vl_yes) v(xsaliency.vl_no)
+ v(xcore.xdifference.source_h) v(xcore.xdifference.source_v) v(xcore.xdifference.mirror)
+ v(xcore.xdifference.drain_a) v(xcore.xdifference.drain_b) v(int)
+ v(xcore.xhold_h.load_a) v(xcore.xhold_h.load_b) v(xcore.xhold_h.hold)
+ v(xcore.xhold_v.load_a) v(xcore.xhold_v.load_b) v(xcore.xhold_v.hold)

* gain from frames 0 and 1, then the threshold and the fine windows
stop when time > $&calibrated
tran 20n $&tstop 0 100n
let k = 0
while k < 2
  let r = k + 2
  meas tran strobe_at when v(strobe)=half rise=$&r
  let read_at = strobe_at - 5n
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  if k = 0
    let gh0 = gh
    let gv0 = gv
    let dh0 = right - left
    let dv0 = up - down
  else
    let gain_h = (gh - gh0) / (right - left - dh0)
    let gain_v = (gv - gv0) / (up - down - dv0)
    let v0_h_mv = 1000 * ((gh + gh0) / 2 - mid)
    let v0_v_mv = 1000 * ((gv + gv0) / 2 - mid)
    let mid1 = mid
    let strobe_1 = strobe_at
  end
  let k = k + 1
end
let gain = (gain_h + gain_v) / 2
let threshold = mid1 + 0.02 * gain
alter vvth dc = $&threshold
meas tran fire_1 when v(xsaliency.fire)=half rise=1 td=$&strobe_1
let fine_from = strobe_1 + (fire_1 - strobe_1) - 15n
let td = fine_from + 1 * tf
alter @vfine2[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 2 * tf
alter @vfine3[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 3 * tf
alter @vfine4[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 4 * tf
alter @vfine5[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 5 * tf
alter @vfine6[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 6 * tf
alter @vfine7[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 7 * tf
alter @vfine8[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 8 * tf
alter @vfine9[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 9 * tf
alter @vfine10[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
let td = fine_from + 10 * tf
alter @vfine11[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
delete all
resume

* each decision frame against the PR differences that the core saw
* A decision counts as wrong when SAL is wrong just after the strobe or just before
* the next one, when a comparator is still undecided at the end of the strobe, or
* when the firing edge or the regeneration falls outside the fine window.
let all_decided = (v(xsaliency.hh_yes) + v(xsaliency.hh_no)) * (v(xsaliency.hl_yes) + v(xsaliency.hl_no))
+ * (v(xsaliency.vh_yes) + v(xsaliency.vh_no)) * (v(xsaliency.vl_yes) + v(xsaliency.vl_no))
+ / (supply * supply * supply * supply)
meas tran cleared_start find v(sal) at=$&cleared_start
let decision_errors = 0
if cleared_start gt half
  let decision_errors = decision_errors + 1
end
let window_misses = 0
let worst_margin_mv = 1000
let track_error_mv = 0
let track_dip_mv = 0
let kick_mv = 0
let release_kick_mv = 0
let fire_ns = 0
let decided_ns = 0
let delay_rise_ns = 0
let delay_fall_ns = 0
let energy_fj = 0
let k = 2
while k < 12
  let r = k + 2
  meas tran strobe_at when v(strobe)=half rise=$&r
  let read_at = strobe_at - 5n
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  let dh = right - left
  let dv = up - down
  let want = (abs(dh) gt 0.02) and (abs(dv) gt 0.02)

  * held gradients against the window, in mV referred, positive on the expected side
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran edge find v(vth) at=$&read_at
  let margin_h = 1000 * (abs(gh - mid) - (edge - mid)) / gain
  let margin_v = 1000 * (abs(gv - mid) - (edge - mid)) / gain
  if abs(dh) lt 0.02
    let margin_h = -margin_h
  end
  if abs(dv) lt 0.02
    let margin_v = -margin_v
  end
  let worst_margin_mv = min(worst_margin_mv, min(margin_h, margin_v))

  * SAL just after the strobe and just before the next one
  let during = strobe_at + 0.5u
  let after = strobe_at + tf - 0.2u
  if k = 11
    let after = strobe_at + 1.5u
  end
  let before = strobe_at - 10n
  meas tran level_before find v(sal) at=$&before
  meas tran level_during find v(sal) at=$&during
  meas tran level_after find v(sal) at=$&after
  if abs(level_during - want * supply) gt half
    let decision_errors = decision_errors + 1
  end
  if abs(level_after - want * supply) gt half
    let decision_errors = decision_errors + 1
  end
  let dh_mv = 1000 * dh
  let dv_mv = 1000 * dv
  echo "frame $&k h $&dh_mv v $&dv_mv mV expected $&want sal $&level_during then $&level_after"

  * firing edge and regeneration inside the fine window
  let fine_start = fine_from + (k - 1) * tf
  meas tran fire_at when v(xsaliency.fire)=half rise=1 td=$&strobe_at
  let fire_late = fire_at - strobe_at
  let fire_ns = max(fire_ns, 1e9 * fire_late)
  let strobe_end = strobe_at + 0.9u
  meas tran decided_peak max all_decided from=$&fire_at to=$&strobe_end
  if decided_peak gt 0.5
    meas tran decided_at when all_decided=0.5 rise=1 td=$&fire_at
    let decided_ns = max(decided_ns, 1e9 * (decided_at - strobe_at))
    if (fire_at lt fine_start + 5n) or (decided_at gt fine_start + 50n)
      let window_misses = window_misses + 1
    end
  else
    let window_misses = window_misses + 1
  end

  * strobe to SAL where SAL changes
  if level_before lt half and level_during gt half
    meas tran sal_at when v(sal)=half rise=1 td=$&strobe_at
    let delay_rise_ns = max(delay_rise_ns, 1e9 * (sal_at - strobe_at))
  end
  if level_before gt half and level_during lt half
    meas tran sal_at when v(sal)=half fall=1 td=$&strobe_at
    let delay_fall_ns = max(delay_fall_ns, 1e9 * (sal_at - strobe_at))
  end

  * what the sampling plates saw, against each gradient once it has recovered
  let settled_at = strobe_at + 3u
  meas tran plate_h find v(xsaliency.x_hh.bx) at=$&strobe_at
  meas tran plate_v find v(xsaliency.x_vh.bx) at=$&strobe_at
  meas tran final_h find v(grad_h) at=$&settled_at
  meas tran final_v find v(grad_v) at=$&settled_at
  let errors = vector(2)
  let errors[0] = abs(plate_h - final_h)
  let errors[1] = abs(plate_v - final_v)
  let track_error_mv = max(track_error_mv, 1000 * vecmax(errors))
  if k = 10
    let grad_high_v = final_h
    let grad_low_v = final_v
    let settle_high_mv = 1000 * errors[0]
    let settle_low_mv = 1000 * errors[1]
  end

  * disturbance of GRAD when tracking starts, while STROBE is high, and after it falls
  let track_from = strobe_at - 1.05u
  let track_to = strobe_at - 0.5u
  meas tran pre_h find v(grad_h) at=$&track_from
  meas tran pre_v find v(grad_v) at=$&track_from
  meas tran low_h min v(grad_h) from=$&track_from to=$&track_to
  meas tran high_h max v(grad_h) from=$&track_from to=$&track_to
  meas tran low_v min v(grad_v) from=$&track_from to=$&track_to
  meas tran high_v max v(grad_v) from=$&track_from to=$&track_to
  let swings = vector(4)
  let swings[0] = pre_h - low_h
  let swings[1] = high_h - pre_h
  let swings[2] = pre_v - low_v
  let swings[3] = high_v - pre_v
  let track_dip_mv = max(track_dip_mv, 1000 * vecmax(swings))
  let fall_at = strobe_at + 1u
  let release_to = strobe_at + 1.8u
  meas tran low_h min v(grad_h) from=$&strobe_at to=$&fall_at
  meas tran high_h max v(grad_h) from=$&strobe_at to=$&fall_at
  meas tran low_v min v(grad_v) from=$&strobe_at to=$&fall_at
  meas tran high_v max v(grad_v) from=$&strobe_at to=$&fall_at
  let swings[0] = gh - low_h
  let swings[1] = high_h - gh
  let swings[2] = gv - low_v
  let swings[3] = high_v - gv
  let kick_mv = max(kick_mv, 1000 * vecmax(swings))
  meas tran low_h min v(grad_h) from=$&fall_at to=$&release_to
  meas tran high_h max v(grad_h) from=$&fall_at to=$&release_to
  meas tran low_v min v(grad_v) from=$&fall_at to=$&release_to
  meas tran high_v max v(grad_v) from=$&fall_at to=$&release_to
  let swings[0] = gh - low_h
  let swings[1] = high_h - gh
  let swings[2] = gv - low_v
  let swings[3] = high_v - gv
  let release_kick_mv = max(release_kick_mv, 1000 * vecmax(swings))

  * supply energy of the block from just before tracking to just after the strobe
  if k lt 10
    let energy_from = strobe_at - 1.1u
    let energy_to = strobe_at + 1.9u
    meas tran charge integ i(vsal) from=$&energy_from to=$&energy_to
    let energy_fj = energy_fj - charge * supply * 1e15 / 8
  end
  if k = 2
    let idle_from = strobe_at - 10u
    let idle_to = strobe_at - 4u
    meas tran idle_current avg i(vsal) from=$&idle_from to=$&idle_to
    let leakage_na = -1e9 * idle_current
  end
  let k = k + 1
end
let decision_errors = decision_errors + window_misses

meas tran cleared_end find v(sal) at=$&cleared_at
if cleared_end gt half
  let decision_errors = decision_errors + 1
end

let fire_1_ns = 1e9 * (fire_1 - strobe_1)
echo "decision_errors = $&decision_errors"
echo "window_misses = $&window_misses"
echo "worst_margin_mv = $&worst_margin_mv"
echo "gain_h = $&gain_h"
echo "gain_v = $&gain_v"
echo "gain = $&gain"
echo "threshold_v = $&threshold"
echo "v0_h_mv = $&v0_h_mv"
echo "v0_v_mv = $&v0_v_mv"
echo "fire_ns = $&fire_ns"
echo "decided_ns = $&decided_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "track_dip_mv = $&track_dip_mv"
echo "track_error_mv = $&track_error_mv"
echo "grad_high_v = $&grad_high_v"
echo "grad_low_v = $&grad_low_v"
echo "settle_high_mv = $&settle_high_mv"
echo "settle_low_mv = $&settle_low_mv"
echo "kick_mv = $&kick_mv"
echo "release_kick_mv = $&release_kick_mv"
echo "energy_fj = $&energy_fj"
echo "leakage_na = $&leakage_na"

* headroom nodes inside the core at the two full-range frames: frame 10 has H at
* +150 mV and V at -150 mV, frame 11 the reverse, which takes each node further
* than a 4:1 gradient (about 50 mV) does
meas tran strobe_at when v(strobe)=half rise=12
let quiet_at = strobe_at - 0.5u
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
let end_h = strobe_at - 9.5u
let end_v = strobe_at - 1.5u
meas tran head_tail_h find v(xcore.xdifference.source_h) at=$&at_h
echo "frame10_tail_h_v = $&head_tail_h"
meas tran head_tail_v find v(xcore.xdifference.source_v) at=$&at_v
echo "frame10_tail_v_v = $&head_tail_v"
meas tran head_mirror_h find v(xcore.xdifference.mirror) at=$&at_h
echo "frame10_mirror_h_v = $&head_mirror_h"
meas tran head_mirror_v find v(xcore.xdifference.mirror) at=$&at_v
echo "frame10_mirror_v_v = $&head_mirror_v"
meas tran head_drain_a_h find v(xcore.xdifference.drain_a) at=$&at_h
echo "frame10_drain_a_h_v = $&head_drain_a_h"
meas tran head_drain_b_h find v(xcore.xdifference.drain_b) at=$&at_h
echo "frame10_drain_b_h_v = $&head_drain_b_h"
meas tran head_drain_a_v find v(xcore.xdifference.drain_a) at=$&at_v
echo "frame10_drain_a_v_v = $&head_drain_a_v"
meas tran head_drain_b_v find v(xcore.xdifference.drain_b) at=$&at_v
echo "frame10_drain_b_v_v = $&head_drain_b_v"
meas tran head_int_h find v(int) at=$&end_h
echo "frame10_int_h_v = $&head_int_h"
meas tran head_int_v find v(int) at=$&end_v
echo "frame10_int_v_v = $&head_int_v"
meas tran head_load_a_h find v(xcore.xhold_h.load_a) at=$&end_h
echo "frame10_load_a_h_v = $&head_load_a_h"
meas tran head_load_b_h find v(xcore.xhold_h.load_b) at=$&end_h
echo "frame10_load_b_h_v = $&head_load_b_h"
meas tran head_load_a_v find v(xcore.xhold_v.load_a) at=$&end_v
echo "frame10_load_a_v_v = $&head_load_a_v"
meas tran head_load_b_v find v(xcore.xhold_v.load_b) at=$&end_v
echo "frame10_load_b_v_v = $&head_load_b_v"
meas tran head_hold_h find v(xcore.xhold_h.hold) at=$&quiet_at
echo "frame10_hold_h_v = $&head_hold_h"
meas tran head_hold_v find v(xcore.xhold_v.hold) at=$&quiet_at
echo "frame10_hold_v_v = $&head_hold_v"
meas tran strobe_at when v(strobe)=half rise=13
let quiet_at = strobe_at - 0.5u
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
let end_h = strobe_at - 9.5u
let end_v = strobe_at - 1.5u
meas tran head_tail_h find v(xcore.xdifference.source_h) at=$&at_h
echo "frame11_tail_h_v = $&head_tail_h"
meas tran head_tail_v find v(xcore.xdifference.source_v) at=$&at_v
echo "frame11_tail_v_v = $&head_tail_v"
meas tran head_mirror_h find v(xcore.xdifference.mirror) at=$&at_h
echo "frame11_mirror_h_v = $&head_mirror_h"
meas tran head_mirror_v find v(xcore.xdifference.mirror) at=$&at_v
echo "frame11_mirror_v_v = $&head_mirror_v"
meas tran head_drain_a_h find v(xcore.xdifference.drain_a) at=$&at_h
echo "frame11_drain_a_h_v = $&head_drain_a_h"
meas tran head_drain_b_h find v(xcore.xdifference.drain_b) at=$&at_h
echo "frame11_drain_b_h_v = $&head_drain_b_h"
meas tran head_drain_a_v find v(xcore.xdifference.drain_a) at=$&at_v
echo "frame11_drain_a_v_v = $&head_drain_a_v"
meas tran head_drain_b_v find v(xcore.xdifference.drain_b) at=$&at_v
echo "frame11_drain_b_v_v = $&head_drain_b_v"
meas tran head_int_h find v(int) at=$&end_h
echo "frame11_int_h_v = $&head_int_h"
meas tran head_int_v find v(int) at=$&end_v
echo "frame11_int_v_v = $&head_int_v"
meas tran head_load_a_h find v(xcore.xhold_h.load_a) at=$&end_h
echo "frame11_load_a_h_v = $&head_load_a_h"
meas tran head_load_b_h find v(xcore.xhold_h.load_b) at=$&end_h
echo "frame11_load_b_h_v = $&head_load_b_h"
meas tran head_load_a_v find v(xcore.xhold_v.load_a) at=$&end_v
echo "frame11_load_a_v_v = $&head_load_a_v"
meas tran head_load_b_v find v(xcore.xhold_v.load_b) at=$&end_v
echo "frame11_load_b_v_v = $&head_load_b_v"
meas tran head_hold_h find v(xcore.xhold_h.hold) at=$&quiet_at
echo "frame11_hold_h_v = $&head_hold_h"
meas tran head_hold_v find v(xcore.xhold_v.hold) at=$&quiet_at
echo "frame11_hold_v_v = $&head_hold_v"
.endc

.end
