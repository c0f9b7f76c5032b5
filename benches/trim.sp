* bobgrad trim bench: held gradients under uniform light after a linear trim search

.param iph=1e-9
.param t0=40u
.param tf=40u
.param small=1.12
.csparam half={vdd/2}
.csparam offset_known={t0+tf+30u}
.csparam step_known={t0+2*tf+30u}
.csparam tstop={t0+4*tf+30u}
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

* Frame 0 only settles the cell, as in the offset bench. Frame 1 is uniform,
* frame 2 has trim code +8, frame 3 the chosen code, and frame 4 keeps that code
* and adds a small step on the right and up neighbours for the gain.
.param c4={t0+3*tf+25u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c4} {iph} {c4+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c4} {iph} {c4+1u} {small*iph})

.control
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
stop when time > $&offset_known
tran 20n $&tstop 0 200n

meas tran strobe_at when v(strobe)=half rise=2
let quiet_at = strobe_at - 0.5u
meas tran gh0 find v(grad_h) at=$&quiet_at
meas tran gv0 find v(grad_v) at=$&quiet_at
meas tran mid find v(vmid) at=$&quiet_at

* The held gradient moves linearly with the code, so one frame at +8 gives the
* step and the code that cancels the offset, and the next frame measures what is
* left. The gain cancels from the code and is needed only to refer the result.
alter vtrim_h3 dc = $&level
alter vtrim_v3 dc = $&level
delete all
stop when time > $&step_known
resume
meas tran strobe_at when v(strobe)=half rise=3
let quiet_at = strobe_at - 0.5u
meas tran gh8 find v(grad_h) at=$&quiet_at
meas tran gv8 find v(grad_v) at=$&quiet_at
let code_h = -8 * (gh0 - mid) / (gh8 - gh0)
let code_v = -8 * (gv0 - mid) / (gv8 - gv0)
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
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
meas tran right2 find v(pr_right) at=$&at_h
meas tran left2 find v(pr_left) at=$&at_h
meas tran up2 find v(pr_up) at=$&at_v
meas tran down2 find v(pr_down) at=$&at_v

meas tran strobe_at when v(strobe)=half rise=5
let quiet_at = strobe_at - 0.5u
meas tran gh3 find v(grad_h) at=$&quiet_at
meas tran gv3 find v(grad_v) at=$&quiet_at
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
meas tran right3 find v(pr_right) at=$&at_h
meas tran left3 find v(pr_left) at=$&at_h
meas tran up3 find v(pr_up) at=$&at_v
meas tran down3 find v(pr_down) at=$&at_v

let gain_h = (gh3 - ght) / ((right3 - left3) - (right2 - left2))
let gain_v = (gv3 - gvt) / ((up3 - down3) - (up2 - down2))
let offset_h = 1000 * (gh0 - mid) / gain_h
let offset_v = 1000 * (gv0 - mid) / gain_v
let step_h = 1000 * (gh8 - gh0) / gain_h / 8
let step_v = 1000 * (gv8 - gv0) / gain_v / 8
let horizontal_mv = 1000 * (ght - midt) / gain_h
let vertical_mv = 1000 * (gvt - midt) / gain_v
echo "gain_h = $&gain_h"
echo "gain_v = $&gain_v"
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
