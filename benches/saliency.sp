* bobgrad saliency bench: decisions 3 mV either side of the threshold on gradients made by the core

.param vmid_level=1.1
.param iph=1e-9
.param t0=48u
.param tf=20u
.param e=0.1u
.param window=0.02
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam tf={tf}
.csparam window={window}
.csparam calibrated={t0+2*tf-0.5u}
.csparam cleared_start={t0-2*tf}
.csparam cleared_at={t0+12*tf+3u}
.csparam tstop={t0+12*tf+3.5u}

.include $ROOT/spice/core.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/loads.inc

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
* The first two frames, from t0 - 2 tf, only settle the core. The first integration
* after start-up leaves GRAD about 0.9 mV from where every later one does, and at ss
* the second still leaves GRAD_H 2 mV off, which would put G 13 % high on H.
vshutter shutter 0 pulse(0 {vdd} {t0-2*tf} 2n 2n 2u {tf})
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

* four neighbours, each a photoreceptor with its own bias leaf, photodiode and
* array load at 1 nA, on a supply that is up from the start so that they begin
* at their operating point
vnb vdd_nb 0 {vdd}
iiref_right vdd_nb iref_right 100n
xbias_right iref_right nbias_right pbias_right pbias_pr_right vdd_nb 0 bias
xright pd_right receptor_right pbias_pr_right vdd_nb 0 photoreceptor
xpd_right 0 pd_right sky130_fd_pr__photodiode area=100 perim=40
ipd_right pd_right 0 {iph}
xload_right pr_right axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
iiref_left vdd_nb iref_left 100n
xbias_left iref_left nbias_left pbias_left pbias_pr_left vdd_nb 0 bias
xleft pd_left receptor_left pbias_pr_left vdd_nb 0 photoreceptor
xpd_left 0 pd_left sky130_fd_pr__photodiode area=100 perim=40
ipd_left pd_left 0 {iph}
xload_left pr_left axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
iiref_up vdd_nb iref_up 100n
xbias_up iref_up nbias_up pbias_up pbias_pr_up vdd_nb 0 bias
xup pd_up receptor_up pbias_pr_up vdd_nb 0 photoreceptor
xpd_up 0 pd_up sky130_fd_pr__photodiode area=100 perim=40
ipd_up pd_up 0 {iph}
xload_up pr_up axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load
iiref_down vdd_nb iref_down 100n
xbias_down iref_down nbias_down pbias_down pbias_pr_down vdd_nb 0 bias
xdown pd_down receptor_down pbias_pr_down vdd_nb 0 photoreceptor
xpd_down 0 pd_down sky130_fd_pr__photodiode area=100 perim=40
ipd_down pd_down 0 {iph}
xload_down pr_down axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load

* the other cells' AXIS phases
xaxis_nb axis axis_t_nb axis_b_nb vdd_nb neighbour_axis

* each pattern as half its difference in series with each neighbour's output,
* applied at its own shutter edge, after the strobe of the frame before
* The sources keep every PR difference exact while the common mode and the
* source impedance stay those of the photoreceptors.
vpr_right pr_right receptor_right pwl(0 {0.5*dh0}
+ {t0+1*tf} {0.5*dh0} {t0+1*tf+e} {0.5*dh1} {t0+2*tf} {0.5*dh1} {t0+2*tf+e} {0.5*dh2}
+ {t0+3*tf} {0.5*dh2} {t0+3*tf+e} {0.5*dh3} {t0+4*tf} {0.5*dh3} {t0+4*tf+e} {0.5*dh4}
+ {t0+5*tf} {0.5*dh4} {t0+5*tf+e} {0.5*dh5} {t0+6*tf} {0.5*dh5} {t0+6*tf+e} {0.5*dh6}
+ {t0+7*tf} {0.5*dh6} {t0+7*tf+e} {0.5*dh7} {t0+8*tf} {0.5*dh7} {t0+8*tf+e} {0.5*dh8}
+ {t0+9*tf} {0.5*dh8} {t0+9*tf+e} {0.5*dh9} {t0+10*tf} {0.5*dh9} {t0+10*tf+e} {0.5*dh10}
+ {t0+11*tf} {0.5*dh10} {t0+11*tf+e} {0.5*dh11})
vpr_left pr_left receptor_left pwl(0 {-0.5*dh0}
+ {t0+1*tf} {-0.5*dh0} {t0+1*tf+e} {-0.5*dh1} {t0+2*tf} {-0.5*dh1} {t0+2*tf+e} {-0.5*dh2}
+ {t0+3*tf} {-0.5*dh2} {t0+3*tf+e} {-0.5*dh3} {t0+4*tf} {-0.5*dh3} {t0+4*tf+e} {-0.5*dh4}
+ {t0+5*tf} {-0.5*dh4} {t0+5*tf+e} {-0.5*dh5} {t0+6*tf} {-0.5*dh5} {t0+6*tf+e} {-0.5*dh6}
+ {t0+7*tf} {-0.5*dh6} {t0+7*tf+e} {-0.5*dh7} {t0+8*tf} {-0.5*dh7} {t0+8*tf+e} {-0.5*dh8}
+ {t0+9*tf} {-0.5*dh8} {t0+9*tf+e} {-0.5*dh9} {t0+10*tf} {-0.5*dh9} {t0+10*tf+e} {-0.5*dh10}
+ {t0+11*tf} {-0.5*dh10} {t0+11*tf+e} {-0.5*dh11})
vpr_up pr_up receptor_up pwl(0 {0.5*dv0}
+ {t0+1*tf} {0.5*dv0} {t0+1*tf+e} {0.5*dv1} {t0+2*tf} {0.5*dv1} {t0+2*tf+e} {0.5*dv2}
+ {t0+3*tf} {0.5*dv2} {t0+3*tf+e} {0.5*dv3} {t0+4*tf} {0.5*dv3} {t0+4*tf+e} {0.5*dv4}
+ {t0+5*tf} {0.5*dv4} {t0+5*tf+e} {0.5*dv5} {t0+6*tf} {0.5*dv5} {t0+6*tf+e} {0.5*dv6}
+ {t0+7*tf} {0.5*dv6} {t0+7*tf+e} {0.5*dv7} {t0+8*tf} {0.5*dv7} {t0+8*tf+e} {0.5*dv8}
+ {t0+9*tf} {0.5*dv8} {t0+9*tf+e} {0.5*dv9} {t0+10*tf} {0.5*dv9} {t0+10*tf+e} {0.5*dv10}
+ {t0+11*tf} {0.5*dv10} {t0+11*tf+e} {0.5*dv11})
vpr_down pr_down receptor_down pwl(0 {-0.5*dv0}
+ {t0+1*tf} {-0.5*dv0} {t0+1*tf+e} {-0.5*dv1} {t0+2*tf} {-0.5*dv1} {t0+2*tf+e} {-0.5*dv2}
+ {t0+3*tf} {-0.5*dv2} {t0+3*tf+e} {-0.5*dv3} {t0+4*tf} {-0.5*dv3} {t0+4*tf+e} {-0.5*dv4}
+ {t0+5*tf} {-0.5*dv4} {t0+5*tf+e} {-0.5*dv5} {t0+6*tf} {-0.5*dv5} {t0+6*tf+e} {-0.5*dv6}
+ {t0+7*tf} {-0.5*dv6} {t0+7*tf+e} {-0.5*dv7} {t0+8*tf} {-0.5*dv7} {t0+8*tf+e} {-0.5*dv8}
+ {t0+9*tf} {-0.5*dv8} {t0+9*tf+e} {-0.5*dv9} {t0+10*tf} {-0.5*dv9} {t0+10*tf+e} {-0.5*dv10}
+ {t0+11*tf} {-0.5*dv10} {t0+11*tf+e} {-0.5*dv11})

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
echo "expect gain_frames 2"
echo "expect frames 10"
echo "expect energy_frames 8"
echo "expect headroom 32"
echo "raw supply $&supply"
echo "raw window $&window"

* gain from frames 0 and 1
stop when time > $&calibrated
tran 20n $&tstop 0 100n
let k = 0
while k < 2
  let r = k + 3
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
  echo "raw gain_gh_$&k $&gh"
  echo "raw gain_gv_$&k $&gv"
  echo "raw gain_mid_$&k $&mid"
  echo "raw gain_right_$&k $&right"
  echo "raw gain_left_$&k $&left"
  echo "raw gain_up_$&k $&up"
  echo "raw gain_down_$&k $&down"
  if k = 0
    let gh0 = gh
    let gv0 = gv
    let dh0 = right - left
    let dv0 = up - down
  end
  let k = k + 1
end

* threshold and fine windows for the run that follows
* The threshold drives the bench now, so it is worked out here; the post
* works it out again from the same measures and checks the two agree.
let gain = ((gh - gh0) / (right - left - dh0) + (gv - gv0) / (up - down - dv0)) / 2
let threshold = mid + window * gain
alter vvth dc = $&threshold
echo "raw threshold $&threshold"
meas tran fire_1 when v(xsaliency.fire)=half rise=1 td=$&strobe_at
let fine_from = fire_1 - 15n
let td = fine_from + 1 * tf
alter @vfine2[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_2 $&td"
let td = fine_from + 2 * tf
alter @vfine3[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_3 $&td"
let td = fine_from + 3 * tf
alter @vfine4[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_4 $&td"
let td = fine_from + 4 * tf
alter @vfine5[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_5 $&td"
let td = fine_from + 5 * tf
alter @vfine6[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_6 $&td"
let td = fine_from + 6 * tf
alter @vfine7[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_7 $&td"
let td = fine_from + 7 * tf
alter @vfine8[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_8 $&td"
let td = fine_from + 8 * tf
alter @vfine9[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_9 $&td"
let td = fine_from + 9 * tf
alter @vfine10[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_10 $&td"
let td = fine_from + 10 * tf
alter @vfine11[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 25 ]
echo "raw fine_11 $&td"
delete all
resume

* each decision frame: the PR differences that the core saw, the held gradients
* and the window, SAL around the strobe, the firing edge and the comparators'
* regeneration, the plates against the recovered gradients, GRAD around
* tracking, strobe and release, and the block's supply charge
let all_decided = (v(xsaliency.hh_yes) + v(xsaliency.hh_no)) * (v(xsaliency.hl_yes) + v(xsaliency.hl_no))
+ * (v(xsaliency.vh_yes) + v(xsaliency.vh_no)) * (v(xsaliency.vl_yes) + v(xsaliency.vl_no))
+ / (supply * supply * supply * supply)
meas tran cleared_start find v(sal) at=$&cleared_start
echo "raw sal_cleared_start $&cleared_start"
let k = 2
while k < 12
  let r = k + 3
  meas tran strobe_at when v(strobe)=half rise=$&r
  let read_at = strobe_at - 5n
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran edge find v(vth) at=$&read_at
  echo "raw strobe_$&k $&strobe_at"
  echo "raw right_$&k $&right"
  echo "raw left_$&k $&left"
  echo "raw up_$&k $&up"
  echo "raw down_$&k $&down"
  echo "raw gh_$&k $&gh"
  echo "raw gv_$&k $&gv"
  echo "raw mid_$&k $&mid"
  echo "raw edge_$&k $&edge"

  * SAL just before, just after the strobe, and just before the next one
  let before = strobe_at - 10n
  let during = strobe_at + 0.5u
  let after = strobe_at + tf - 0.2u
  if k = 11
    let after = strobe_at + 1.5u
  end
  meas tran level_before find v(sal) at=$&before
  meas tran level_during find v(sal) at=$&during
  meas tran level_after find v(sal) at=$&after
  echo "raw sal_before_$&k $&level_before"
  echo "raw sal_during_$&k $&level_during"
  echo "raw sal_after_$&k $&level_after"

  * firing edge and regeneration
  meas tran fire_delay trig v(strobe) val=$&half rise=$&r targ v(xsaliency.fire) val=$&half rise=1 td=$&strobe_at
  echo "raw fire_delay_$&k $&fire_delay"
  let fire_at = strobe_at + fire_delay
  let strobe_end = strobe_at + 0.9u
  meas tran decided_peak max all_decided from=$&fire_at to=$&strobe_end
  echo "raw decided_peak_$&k $&decided_peak"
  if decided_peak gt 0.5
    meas tran decided_delay trig v(strobe) val=$&half rise=$&r targ all_decided val=0.5 rise=1 td=$&fire_at
    echo "raw decided_delay_$&k $&decided_delay"
  end

  * strobe to SAL where SAL changes
  if level_before lt half and level_during gt half
    meas tran sal_delay trig v(strobe) val=$&half rise=$&r targ v(sal) val=$&half rise=1 td=$&strobe_at
    echo "raw sal_rise_delay_$&k $&sal_delay"
  end
  if level_before gt half and level_during lt half
    meas tran sal_delay trig v(strobe) val=$&half rise=$&r targ v(sal) val=$&half fall=1 td=$&strobe_at
    echo "raw sal_fall_delay_$&k $&sal_delay"
  end

  * the sampling plates, and each gradient once it has recovered
  let settled_at = strobe_at + 3u
  meas tran plate_h find v(xsaliency.x_hh.bx) at=$&strobe_at
  meas tran plate_v find v(xsaliency.x_vh.bx) at=$&strobe_at
  meas tran final_h find v(grad_h) at=$&settled_at
  meas tran final_v find v(grad_v) at=$&settled_at
  echo "raw plate_h_$&k $&plate_h"
  echo "raw plate_v_$&k $&plate_v"
  echo "raw final_h_$&k $&final_h"
  echo "raw final_v_$&k $&final_v"

  * GRAD when tracking starts, while STROBE is high, and after it falls
  let track_from = strobe_at - 1.05u
  meas tran pre_h find v(grad_h) at=$&track_from
  meas tran pre_v find v(grad_v) at=$&track_from
  echo "raw pre_h_$&k $&pre_h"
  echo "raw pre_v_$&k $&pre_v"
  let from_track = strobe_at - 1.05u
  let to_track = strobe_at - 0.5u
  let from_kick = strobe_at
  let to_kick = strobe_at + 1u
  let from_release = to_kick
  let to_release = strobe_at + 1.8u
  foreach span track kick release
    let from = from_{$span}
    let to = to_{$span}
    meas tran low_h min v(grad_h) from=$&from to=$&to
    meas tran high_h max v(grad_h) from=$&from to=$&to
    meas tran low_v min v(grad_v) from=$&from to=$&to
    meas tran high_v max v(grad_v) from=$&from to=$&to
    echo "raw {$span}_low_h_$&k $&low_h"
    echo "raw {$span}_high_h_$&k $&high_h"
    echo "raw {$span}_low_v_$&k $&low_v"
    echo "raw {$span}_high_v_$&k $&high_v"
  end

  * supply charge of the block from just before tracking to just after the strobe
  if k lt 10
    let energy_from = strobe_at - 1.1u
    let energy_to = strobe_at + 1.9u
    meas tran charge integ i(vsal) from=$&energy_from to=$&energy_to
    echo "raw charge_$&k $&charge"
  end
  if k = 2
    let idle_from = strobe_at - 10u
    let idle_to = strobe_at - 4u
    meas tran idle_current avg i(vsal) from=$&idle_from to=$&idle_to
    echo "raw idle_current $&idle_current"
  end
  let k = k + 1
end
meas tran cleared_end find v(sal) at=$&cleared_at
echo "raw sal_cleared_end $&cleared_end"

* headroom nodes inside the core at the two full-range frames: frame 10 has H at
* +150 mV and V at -150 mV, frame 11 the reverse, which takes each node further
* than a 4:1 gradient (about 50 mV) does
let k = 10
while k < 12
  let r = k + 3
  meas tran strobe_at when v(strobe)=half rise=$&r
  let quiet_at = strobe_at - 0.5u
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  let end_h = strobe_at - 9.5u
  let end_v = strobe_at - 1.5u
  meas tran head find v(xcore.xdifference.source_h) at=$&at_h
  echo "raw headroom_tail_h_v_$&k $&head"
  meas tran head find v(xcore.xdifference.source_v) at=$&at_v
  echo "raw headroom_tail_v_v_$&k $&head"
  meas tran head find v(xcore.xdifference.mirror) at=$&at_h
  echo "raw headroom_mirror_h_v_$&k $&head"
  meas tran head find v(xcore.xdifference.mirror) at=$&at_v
  echo "raw headroom_mirror_v_v_$&k $&head"
  meas tran head find v(xcore.xdifference.drain_a) at=$&at_h
  echo "raw headroom_drain_a_h_v_$&k $&head"
  meas tran head find v(xcore.xdifference.drain_b) at=$&at_h
  echo "raw headroom_drain_b_h_v_$&k $&head"
  meas tran head find v(xcore.xdifference.drain_a) at=$&at_v
  echo "raw headroom_drain_a_v_v_$&k $&head"
  meas tran head find v(xcore.xdifference.drain_b) at=$&at_v
  echo "raw headroom_drain_b_v_v_$&k $&head"
  meas tran head find v(int) at=$&end_h
  echo "raw headroom_int_h_v_$&k $&head"
  meas tran head find v(int) at=$&end_v
  echo "raw headroom_int_v_v_$&k $&head"
  meas tran head find v(xcore.xhold_h.load_a) at=$&end_h
  echo "raw headroom_load_a_h_v_$&k $&head"
  meas tran head find v(xcore.xhold_h.load_b) at=$&end_h
  echo "raw headroom_load_b_h_v_$&k $&head"
  meas tran head find v(xcore.xhold_v.load_a) at=$&end_v
  echo "raw headroom_load_a_v_v_$&k $&head"
  meas tran head find v(xcore.xhold_v.load_b) at=$&end_v
  echo "raw headroom_load_b_v_v_$&k $&head"
  meas tran head find v(xcore.xhold_h.hold) at=$&quiet_at
  echo "raw headroom_hold_h_v_$&k $&head"
  meas tran head find v(xcore.xhold_v.hold) at=$&quiet_at
  echo "raw headroom_hold_v_v_$&k $&head"
  let k = k + 1
end
.endc

.end
