* bobgrad offset bench: held gradients under uniform light, before trim

.param iph=1e-9
.param t0=40u
.param tf=40u
.param small=1.12
.csparam half={vdd/2}
.csparam tstop={t0+2*tf+30u}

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

* Frame 0 only settles the cell: the first integration after start-up leaves
* GRAD about 0.9 mV from where every later one does. Frame 1 is uniform, and
* frame 2 has a small step on the right and up neighbours for the gain.
.param c1={t0+tf+25u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c1} {iph} {c1+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c1} {iph} {c1+1u} {small*iph})

.control
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 20n $&tstop 0 200n

meas tran strobe_at when v(strobe)=half rise=2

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

meas tran strobe_at when v(strobe)=half rise=3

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
let horizontal_mv = 1000 * (gh0 - mid) / gain_h
let vertical_mv = 1000 * (gv0 - mid) / gain_v
let receptor_h_mv = 1000 * (right0 - left0)
let receptor_v_mv = 1000 * (up0 - down0)
echo "gain_h = $&gain_h"
echo "gain_v = $&gain_v"
echo "horizontal_mv = $&horizontal_mv"
echo "vertical_mv = $&vertical_mv"
echo "receptor_h_mv = $&receptor_h_mv"
echo "receptor_v_mv = $&receptor_v_mv"
.endc
.end
