* bobgrad frame bench: the whole cell and its sequencer over the frame patterns

.param iph=1e-9
.param vmid_level=1.1
* Photoreceptors settle about ten times faster at 1 nA than at 100 pA, so the
* frames can follow each other sooner there. Each pattern is applied 21 us after
* its frame's shutter edge, once the strobe before it has ended, which leaves the
* photoreceptors 8.5 us (1 nA and up, 1 % of a 4:1 fall takes about 5.5 us) or
* 33.5 us (100 pA, about 3 %) before the next integration. The bench clock's
* burst of start-up must end before the first frame's burst begins.
.param t0={iph < 3e-10 ? 100u : 55u}
.param tf={iph < 3e-10 ? 50u : 25u}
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
* The first frame, at t0 - tf, only settles the cell: the first integration
* after start-up leaves GRAD about 0.9 mV from where every later one does.
* The bench clock runs throughout. Frames a whole number of periods apart then
* start at one phase of the clock, so every frame fires at the same time after
* its shutter edge and the fine steps below can be short.
vrun run 0 {vdd}
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vshutter shutter 0 pulse(0 {vdd} {t0-tf} 2n 2n 2u {tf})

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
.param c1={t0+0*tf+21u} c2={t0+1*tf+21u} c3={t0+2*tf+21u} c4={t0+3*tf+21u}
.param c5={t0+4*tf+21u} c6={t0+5*tf+21u} c7={t0+6*tf+21u} c8={t0+7*tf+21u}
.param c9={t0+8*tf+21u} c10={t0+9*tf+21u} c11={t0+10*tf+21u}
.param e=1u
.csparam half={vdd/2}
.csparam calibrated={t0+tf+21u}
.csparam tf={tf}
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

* fine steps over each firing edge
* A StrongARM near balance regenerates within a nanosecond, and a longer step can
* leave it at its midpoint, so each of these unloaded trains puts a breakpoint
* every 0.5 ns over 60 ns. They start mid-frame and are moved onto the firing
* edge, from 20 ns before it, once frame 1 has shown where it lies; a pulse
* source takes a later start only if it meets its old one first.
vfine2 fine2 0 pulse(0 1m {t0+2*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine3 fine3 0 pulse(0 1m {t0+3*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine4 fine4 0 pulse(0 1m {t0+4*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine5 fine5 0 pulse(0 1m {t0+5*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine6 fine6 0 pulse(0 1m {t0+6*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine7 fine7 0 pulse(0 1m {t0+7*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine8 fine8 0 pulse(0 1m {t0+8*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine9 fine9 0 pulse(0 1m {t0+9*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine10 fine10 0 pulse(0 1m {t0+10*tf+10u} 0.5n 0.5n 0.5n 2n 30)
vfine11 fine11 0 pulse(0 1m {t0+11*tf+10u} 0.5n 0.5n 0.5n 2n 30)

.control
save v(sal) v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
+ v(pd) v(pr) v(xcell.int) v(reset) v(integrate)
+ v(xcell.xsaliency.fire)

* gain from frames 0 and 1, then the threshold, then the patterns
stop when time > $&calibrated
tran 20n $&tstop 0 200n
let k = 0
while k < 2
  let r = k + 2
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
  meas tran fire when v(xcell.xsaliency.fire)=half rise=1 td=$&strobe_at
  if k = 0
    let gh0 = gh
    let gv0 = gv
    let dh0 = right - left
    let dv0 = up - down
    let mid0 = mid
    let fire_0 = fire
  else
    let fire_1 = fire
    let gain_h = (gh - gh0) / (right - left - dh0)
    let gain_v = (gv - gv0) / (up - down - dv0)
  end
  let k = k + 1
end
let gain = (gain_h + gain_v) / 2
let threshold = mid0 + 0.02 * gain
alter vvth dc = $&threshold
let fine_from = vector(12)
let k = 2
while k < 12
  let fine_from[k] = fire_1 + (k - 1) * tf - 20n
  let k = k + 1
end
let td = fine_from[2]
alter @vfine2[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[3]
alter @vfine3[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[4]
alter @vfine4[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[5]
alter @vfine5[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[6]
alter @vfine6[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[7]
alter @vfine7[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[8]
alter @vfine8[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[9]
alter @vfine9[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[10]
alter @vfine10[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
let td = fine_from[11]
alter @vfine11[pulse] = [ 0 1m $&td 0.5n 0.5n 0.5n 2n 30 ]
delete all
resume

compose expected values 1 0 0 1 0 0 0 1 1 0
echo "expect frames 11"
meas tran cleared find v(sal) at=19u
echo "frame 0 expected 0 sal $&cleared fine 1"
let k = 2
while k < 12
  let r = k + 2
  meas tran strobe_at when v(strobe)=half rise=$&r
  let quiet_at = strobe_at - 0.5u
  let read_at = strobe_at + 1.5u
  meas tran level find v(sal) at=$&read_at
  meas tran fire when v(xcell.xsaliency.fire)=half rise=1 td=$&strobe_at
  let early = fire - fine_from[k]
  let fine = (early gt 5n) and (early lt 55n)
  let index = k - 2
  let want = expected[index]
  echo "frame $&k expected $&want sal $&level fine $&fine"
  let k = k + 1
end

* headroom nodes outside the core at the 4:1 frames in both signs, frame 2 (both
* axes bright right and up) and frame 5 (both bright left and down), read
* mid-integration, at the end of each integration and reset, and before the
* strobe. The nodes inside the drawn core are read by the saliency bench, which
* holds the core at its top level: sign-off maps a probe into the extracted core
* only from an instance in the deck itself.
meas tran strobe_at when v(strobe)=half rise=4
let quiet_at = strobe_at - 0.5u
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
let end_h = strobe_at - 9.5u
let end_v = strobe_at - 1.5u
let reset_h = strobe_at - 14.1u
let reset_v = strobe_at - 6.1u
meas tran head_pd find v(pd) at=$&at_h
echo "positive_pd_v = $&head_pd"
meas tran head_pr find v(pr) at=$&at_h
echo "positive_pr_v = $&head_pr"
meas tran head_right find v(pr_right) at=$&at_h
echo "positive_pr_right_v = $&head_right"
meas tran head_left find v(pr_left) at=$&at_h
echo "positive_pr_left_v = $&head_left"
meas tran head_int_h find v(xcell.int) at=$&end_h
echo "positive_int_h_v = $&head_int_h"
meas tran head_int_v find v(xcell.int) at=$&end_v
echo "positive_int_v_v = $&head_int_v"
meas tran head_grad_h find v(grad_h) at=$&quiet_at
echo "positive_grad_h_v = $&head_grad_h"
meas tran head_grad_v find v(grad_v) at=$&quiet_at
echo "positive_grad_v_v = $&head_grad_v"
meas tran reset_int_h find v(xcell.int) at=$&reset_h
meas tran reset_int_v find v(xcell.int) at=$&reset_v
meas tran reset_mid find v(vmid) at=$&reset_h
let reset_drop_mv = 1000 * max(abs(reset_int_h - reset_mid), abs(reset_int_v - reset_mid))
echo "positive_reset_drop_mv = $&reset_drop_mv"

meas tran strobe_at when v(strobe)=half rise=7
let quiet_at = strobe_at - 0.5u
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
let end_h = strobe_at - 9.5u
let end_v = strobe_at - 1.5u
let reset_h = strobe_at - 14.1u
let reset_v = strobe_at - 6.1u
meas tran head_pd find v(pd) at=$&at_h
echo "negative_pd_v = $&head_pd"
meas tran head_pr find v(pr) at=$&at_h
echo "negative_pr_v = $&head_pr"
meas tran head_right find v(pr_right) at=$&at_h
echo "negative_pr_right_v = $&head_right"
meas tran head_left find v(pr_left) at=$&at_h
echo "negative_pr_left_v = $&head_left"
meas tran head_int_h find v(xcell.int) at=$&end_h
echo "negative_int_h_v = $&head_int_h"
meas tran head_int_v find v(xcell.int) at=$&end_v
echo "negative_int_v_v = $&head_int_v"
meas tran head_grad_h find v(grad_h) at=$&quiet_at
echo "negative_grad_h_v = $&head_grad_h"
meas tran head_grad_v find v(grad_v) at=$&quiet_at
echo "negative_grad_v_v = $&head_grad_v"
meas tran reset_int_h find v(xcell.int) at=$&reset_h
meas tran reset_int_v find v(xcell.int) at=$&reset_v
meas tran reset_mid find v(vmid) at=$&reset_h
let reset_drop_mv = 1000 * max(abs(reset_int_h - reset_mid), abs(reset_int_v - reset_mid))
echo "negative_reset_drop_mv = $&reset_drop_mv"

* integration time of frame 2, from the fall of RESET to the fall of INTEGRATE
meas tran reset_h when v(reset)=half fall=7
meas tran integrate_h when v(integrate)=half fall=7
meas tran reset_v when v(reset)=half fall=8
meas tran integrate_v when v(integrate)=half fall=8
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
.endc
.end
