* bobgrad ripple bench: held gradients before and after a sine appears on the supply

.param iph=1e-9
.param ripple=0.02
.param t0=40u
.param tf=30u
.param small=1.12
* Frame 0 only settles the cell, since the first integration after start-up
* leaves GRAD about 0.9 mV from where every later one does. Frame 1 is the quiet
* reference. The sine starts before frame 2 and runs 1/8 period per frame ahead
* of the 1 MHz clock, so frames 2 to 9 see the sample edge at eight phases of the
* ripple. It stops after frame 9, and frames 10 and 11 measure the gain.
.param frequency={1e6 + 1/(8*tf)}
.param onset={t0+2*tf-10u}
.param finish={t0+9*tf+25u}
.csparam half={vdd/2}
.csparam tstop={t0+12*tf}
.csparam frequency={1e6 + 1/(8*tf)}
.csparam onset={t0+2*tf-10u}

.include $ROOT/benches/fixture.inc

* the neighbours share the rippled supply, as in an array
bvdd vdd 0 v={vdd} + {ripple} * sin(2 * pi * {frequency} * (time - {onset})) * u(time - {onset}) * u({finish} - time)
bvnb vdd_nb 0 v={vdd} + {ripple} * sin(2 * pi * {frequency} * (time - {onset})) * u(time - {onset}) * u({finish} - time)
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

* frame 11 carries a small step on the right and up neighbours for the gain, all else uniform
.param c11={t0+10*tf+21u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c11} {iph} {c11+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c11} {iph} {c11+1u} {small*iph})

.control
set wr_singlescale
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(sample_h) v(sample_v) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 25n $&tstop 0 25n

* gain from frames 10 and 11
meas tran strobe_at when v(strobe)=half rise=11
let quiet_at = strobe_at - 0.5u
meas tran gh0 find v(grad_h) at=$&quiet_at
meas tran gv0 find v(grad_v) at=$&quiet_at
let at_h = strobe_at - 12u
let at_v = strobe_at - 4u
meas tran right0 find v(pr_right) at=$&at_h
meas tran left0 find v(pr_left) at=$&at_h
meas tran up0 find v(pr_up) at=$&at_v
meas tran down0 find v(pr_down) at=$&at_v
meas tran strobe_at when v(strobe)=half rise=12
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
let gain = (gain_h + gain_v) / 2
echo "gain = $&gain"

* hold windows, from just after each sample edge to the rise of the strobe
let r = 2
while r < 11
  meas tran hold_h when v(sample_h)=half fall=$&r
  meas tran hold_v when v(sample_v)=half fall=$&r
  meas tran decided when v(strobe)=half rise=$&r
  let start_h = hold_h + 0.3u
  let start_v = hold_v + 0.3u
  let cycles = (hold_h - onset) * frequency
  let phase = 360 * (cycles - floor(cycles))
  if r = 2
    echo "quiet h $&start_h $&decided"
    echo "quiet v $&start_v $&decided"
  else
    echo "hold h $&start_h $&decided"
    echo "hold v $&start_v $&decided"
    echo "sample phase $&phase"
  end
  let r = r + 1
end
linearize v(grad_h) v(grad_v)
wrdata ripple.txt v(grad_h) v(grad_v)
.endc
.end
