* bobgrad trim bench: held gradients under uniform light after a linear trim search

.param iph=1e-9
.param t0=150u
.param tf=80u
.param small=1.12
.csparam half={vdd/2}
.csparam gain_known={t0+tf+30u}
.csparam step_known={t0+2*tf+30u}
.csparam tstop={t0+3*tf+30u}
.csparam level={vdd}

.include $ROOT/benches/fixture.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* the bench clock runs during reset and around each frame
vrun_reset run_reset 0 pwl(0 {vdd} 26u {vdd} 26.01u 0)
vrun run run_reset pulse(0 {vdd} {t0-1u} 10n 10n 24u {tf})
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vshutter shutter 0 pulse(0 {vdd} {t0} 2n 2n 2u {tf})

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

* frame 0 uniform, frame 1 a small step on the right and up neighbours for the gain,
* frame 2 with trim code +8, frame 3 with the chosen code
.param c1={t0+25u}
.param c2={t0+tf+25u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c1} {iph} {c1+1u} {small*iph} {c2} {small*iph} {c2+1u} {iph})
iup pd_up 0 pwl(0 {iph} {c1} {iph} {c1+1u} {small*iph} {c2} {small*iph} {c2+1u} {iph})

.control
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
stop when time > $&gain_known
tran 20n $&tstop 0 50n

meas tran strobe_at when v(strobe)=half rise=1

let quiet_at = strobe_at - 0.5u
meas tran gh0 find v(grad_h) at=$&quiet_at
meas tran gv0 find v(grad_v) at=$&quiet_at
meas tran mid find v(vmid) at=$&quiet_at
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
meas tran right0 find v(pr_right) at=$&at_h
meas tran left0 find v(pr_left) at=$&at_h
meas tran up0 find v(pr_up) at=$&at_v
meas tran down0 find v(pr_down) at=$&at_v

meas tran strobe_at when v(strobe)=half rise=2

let quiet_at = strobe_at - 0.5u
meas tran gh1 find v(grad_h) at=$&quiet_at
meas tran gv1 find v(grad_v) at=$&quiet_at
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
meas tran right1 find v(pr_right) at=$&at_h
meas tran left1 find v(pr_left) at=$&at_h
meas tran up1 find v(pr_up) at=$&at_v
meas tran down1 find v(pr_down) at=$&at_v

let gain_h = (gh1 - gh0) / ((right1 - left1) - (right0 - left0))
let gain_v = (gv1 - gv0) / ((up1 - down1) - (up0 - down0))
let offset_h = 1000 * (gh0 - mid) / gain_h
let offset_v = 1000 * (gv0 - mid) / gain_v

* The offset moves linearly with the code, so one run at +8 gives the step and the
* code that cancels the offset, and a third run measures what is left.
alter vtrim_h3 dc = $&level
alter vtrim_v3 dc = $&level
delete all
stop when time > $&step_known
resume
meas tran strobe_at when v(strobe)=half rise=3
let quiet_at = strobe_at - 0.5u
meas tran gh8 find v(grad_h) at=$&quiet_at
meas tran gv8 find v(grad_v) at=$&quiet_at
let step_h = 1000 * (gh8 - gh0) / gain_h / 8
let step_v = 1000 * (gv8 - gv0) / gain_v / 8
let code_h = -offset_h / step_h
let code_v = -offset_v / step_v
let code_h = (code_h gt 15) * 15 + (code_h lt -15) * (-15) + (code_h ge -15) * (code_h le 15) * code_h
let code_v = (code_v gt 15) * 15 + (code_v lt -15) * (-15) + (code_v ge -15) * (code_v le 15) * code_v
let code_h = floor(code_h + 0.5)
let code_v = floor(code_v + 0.5)

let sign_h = code_h lt 0
let sign_v = code_v lt 0
let rest_h = abs(code_h)
let rest_v = abs(code_v)
let bit_h3 = floor(rest_h / 8)
let rest_h = rest_h - 8 * bit_h3
let bit_h2 = floor(rest_h / 4)
let rest_h = rest_h - 4 * bit_h2
let bit_h1 = floor(rest_h / 2)
let bit_h0 = rest_h - 2 * bit_h1
let bit_v3 = floor(rest_v / 8)
let rest_v = rest_v - 8 * bit_v3
let bit_v2 = floor(rest_v / 4)
let rest_v = rest_v - 4 * bit_v2
let bit_v1 = floor(rest_v / 2)
let bit_v0 = rest_v - 2 * bit_v1
let value = sign_h * level
alter vtrim_h4 dc = $&value
let value = bit_h3 * level
alter vtrim_h3 dc = $&value
let value = bit_h2 * level
alter vtrim_h2 dc = $&value
let value = bit_h1 * level
alter vtrim_h1 dc = $&value
let value = bit_h0 * level
alter vtrim_h0 dc = $&value
let value = sign_v * level
alter vtrim_v4 dc = $&value
let value = bit_v3 * level
alter vtrim_v3 dc = $&value
let value = bit_v2 * level
alter vtrim_v2 dc = $&value
let value = bit_v1 * level
alter vtrim_v1 dc = $&value
let value = bit_v0 * level
alter vtrim_v0 dc = $&value

delete all
resume
meas tran strobe_at when v(strobe)=half rise=4
let quiet_at = strobe_at - 0.5u
meas tran ght find v(grad_h) at=$&quiet_at
meas tran gvt find v(grad_v) at=$&quiet_at
meas tran midt find v(vmid) at=$&quiet_at
let horizontal_mv = 1000 * (ght - midt) / gain_h
let vertical_mv = 1000 * (gvt - midt) / gain_v
echo "untrimmed_h_mv = $&offset_h"
echo "untrimmed_v_mv = $&offset_v"
echo "step_h_mv = $&step_h"
echo "step_v_mv = $&step_v"
echo "code_h = $&code_h"
echo "code_v = $&code_v"
echo "horizontal_mv = $&horizontal_mv"
echo "vertical_mv = $&vertical_mv"
.endc
.end
