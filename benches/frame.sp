* bobgrad frame bench: the whole cell and its sequencer over the frame patterns

.param iph=1e-9
.param vmid_level=1.1
.param t0=100u
.param tf=60u
.param small=1.12
.param bright=4

.include $ROOT/benches/fixture.inc

* supplies and references, rising together from 0 V
vdd vdd 0 pwl(0 0 5u {vdd})
vnb vdd_nb 0 pwl(0 0 5u {vdd})
vbench vbench 0 pwl(0 0 5u {vdd})
vvmid vmid_source 0 pwl(0 0 5u {vmid_level})

* threshold, set once the gain is known
vvth vth_rise 0 {vmid_level+0.108}
vvth_ramp vth_source vth_rise pwl(0 {-vmid_level-0.108} 5u 0)
rvth vth_source vth 1k

* a frame on each shutter edge, CLEAR while rst_n is low
* the bench clock runs during reset and around each frame
vrun_reset run_reset 0 pwl(0 {vdd} 26u {vdd} 26.01u 0)
vrun run run_reset pulse(0 {vdd} {t0-1u} 10n 10n 24u {tf})
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vshutter shutter 0 pulse(0 {vdd} {t0} 2n 2n 2u {tf})

* trim code 00000
vtrim_h4 trim_h4 0 0
vtrim_h3 trim_h3 0 0
vtrim_h2 trim_h2 0 0
vtrim_h1 trim_h1 0 0
vtrim_h0 trim_h0 0 0
vtrim_v4 trim_v4 0 0
vtrim_v3 trim_v3 0 0
vtrim_v2 trim_v2 0 0
vtrim_v1 trim_v1 0 0
vtrim_v0 trim_v0 0 0

* own photocurrent
ipd pd 0 pwl(0 0 5u {iph})

* patterns
* Frame k starts at t0 + k tf. Its pattern is applied at c_k, just after the strobe
* of frame k-1, with a 1 us edge. Frames 0 and 1 measure the gain.
*   frame    0  1     2  3  4  5  6  7  8  9  10 11
*   right    1  small 4  4  1  1  1  1  1  4  1  1
*   left     1  1     1  1  1  4  1  4  1  1  4  1
*   up       1  small 4  1  4  1  1  1  1  1  4  1
*   down     1  1     1  1  1  4  4  1  1  4  1  1
*   SAL      -  -     1  0  0  1  0  0  0  1  1  0
.param c1={t0+0*tf+25u} c2={t0+1*tf+25u} c3={t0+2*tf+25u} c4={t0+3*tf+25u}
.param c5={t0+4*tf+25u} c6={t0+5*tf+25u} c7={t0+6*tf+25u} c8={t0+7*tf+25u}
.param c9={t0+8*tf+25u} c10={t0+9*tf+25u} c11={t0+10*tf+25u}
.param e=1u
.csparam half={vdd/2}
.csparam calibrated={t0+tf+30u}
.csparam tstop={t0+12*tf}
iright pd_right 0 pwl(0 0 5u {iph} {c1} {iph} {c1+e} {small*iph} {c2} {small*iph} {c2+e} {bright*iph}
+ {c4} {bright*iph} {c4+e} {iph} {c9} {iph} {c9+e} {bright*iph} {c10} {bright*iph} {c10+e} {iph})
ileft pd_left 0 pwl(0 0 5u {iph} {c5} {iph} {c5+e} {bright*iph} {c6} {bright*iph} {c6+e} {iph}
+ {c7} {iph} {c7+e} {bright*iph} {c8} {bright*iph} {c8+e} {iph}
+ {c10} {iph} {c10+e} {bright*iph} {c11} {bright*iph} {c11+e} {iph})
iup pd_up 0 pwl(0 0 5u {iph} {c1} {iph} {c1+e} {small*iph} {c2} {small*iph} {c2+e} {bright*iph}
+ {c3} {bright*iph} {c3+e} {iph} {c4} {iph} {c4+e} {bright*iph} {c5} {bright*iph} {c5+e} {iph}
+ {c10} {iph} {c10+e} {bright*iph} {c11} {bright*iph} {c11+e} {iph})
idown pd_down 0 pwl(0 0 5u {iph} {c5} {iph} {c5+e} {bright*iph} {c7} {bright*iph} {c7+e} {iph}
+ {c9} {iph} {c9+e} {bright*iph} {c10} {bright*iph} {c10+e} {iph})

.control
save v(sal) v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
+ v(pd) v(pr) v(xcell.int) v(reset) v(integrate)

* gain from frames 0 and 1, then the threshold, then the patterns
stop when time > $&calibrated
tran 20n $&tstop 0 50n
let k = 0
while k < 2
  let r = k + 1
  meas tran strobe_at when v(strobe)=half rise=$&r
  let quiet_at = strobe_at - 0.5u
  meas tran gh find v(grad_h) at=$&quiet_at
  meas tran gv find v(grad_v) at=$&quiet_at
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  meas tran mid find v(vmid) at=$&quiet_at
  if k = 0
    let gh0 = gh
    let gv0 = gv
    let dh0 = right - left
    let dv0 = up - down
    let mid0 = mid
  else
    let gain_h = (gh - gh0) / (right - left - dh0)
    let gain_v = (gv - gv0) / (up - down - dv0)
  end
  let k = k + 1
end
let gain = (gain_h + gain_v) / 2
let threshold = mid0 + 0.02 * gain
alter vvth dc = $&threshold
delete all
resume

compose expected values 1 0 0 1 0 0 0 1 1 0
meas tran cleared find v(sal) at=19u
echo "frame 0 expected 0 sal $&cleared"
let k = 2
while k < 12
  let r = k + 1
  meas tran strobe_at when v(strobe)=half rise=$&r
  let quiet_at = strobe_at - 0.5u
  let read_at = strobe_at + 1.5u
  meas tran level find v(sal) at=$&read_at
  let index = k - 2
  let want = expected[index]
  echo "frame $&k expected $&want sal $&level"
  let k = k + 1
end

* headroom, during frame 2 (4:1 on both axes)
meas tran strobe_at when v(strobe)=half rise=3
let quiet_at = strobe_at - 0.5u
let at_h = strobe_at - 10.5u
meas tran op_pd_v find v(pd) at=$&at_h
meas tran op_pr_v find v(pr) at=$&at_h
meas tran op_int_v find v(xcell.int) at=$&at_h
meas tran op_grad_h_v find v(grad_h) at=$&quiet_at
meas tran op_grad_v_v find v(grad_v) at=$&quiet_at

* integration time of frame 2, from the fall of RESET to the fall of INTEGRATE
meas tran reset_h when v(reset)=half fall=5
meas tran integrate_h when v(integrate)=half fall=5
meas tran reset_v when v(reset)=half fall=6
meas tran integrate_v when v(integrate)=half fall=6
let t_int_h_us = 1e6 * (integrate_h - reset_h)
let t_int_v_us = 1e6 * (integrate_v - reset_v)

let v0_mv = 1000 * (gh0 - mid0)
echo "t_int_h_us = $&t_int_h_us"
echo "t_int_v_us = $&t_int_v_us"
echo "gain_h = $&gain_h"
echo "gain_v = $&gain_v"
echo "gain = $&gain"
echo "threshold_v = $&threshold"
echo "v0_mv = $&v0_mv"
echo "pd_v = $&op_pd_v"
echo "pr_v = $&op_pr_v"
echo "int_v = $&op_int_v"
echo "grad_h_4to1_v = $&op_grad_h_v"
echo "grad_v_4to1_v = $&op_grad_v_v"
.endc
.end
