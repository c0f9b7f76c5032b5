* bobgrad trim bench: held gradients under uniform light after a linear trim search

.param iph=1e-9
.param first=3u
.param tf=25u
.param small=1.12
.csparam half={vdd/2}
.csparam offset_known={first+tf+17.5u}
.csparam step_known={first+2*tf+17.5u}
.csparam tstop={first+4*tf+17.5u}
.csparam level={vdd}

.include $ROOT/benches/fixture_table.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* Frame 0 only settles the cell, as in the offset bench. Frame 1 is uniform,
* frame 2 has trim code +8, frame 3 the chosen code, and frame 4 keeps that code
* and adds a small step on the right and up neighbours for the gain, right after
* the strobe of frame 3.
xframes axis integrate reset sample_h sample_v strobe clear vdd frame_table
+ first={first} period={tf} frames=5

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

.param c4={first+3*tf+18u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c4} {iph} {c4+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c4} {iph} {c4+1u} {small*iph})

.control
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
stop when time > $&offset_known
tran 20n $&tstop 0 200n
echo "expect frames 4"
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
echo "code 1 h $&code_h v $&code_v"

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

* each held gradient half a cycle before its strobe, each PR mid-integration
let k = 1
while k < 5
  let r = k + 1
  meas tran strobe_at when v(strobe)=half rise=$&r
  let quiet_at = strobe_at - 0.5u
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran gh find v(grad_h) at=$&quiet_at
  meas tran gv find v(grad_v) at=$&quiet_at
  meas tran mid find v(vmid) at=$&quiet_at
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  echo "frame $&k strobe $&strobe_at grad_h $&gh grad_v $&gv vmid $&mid right $&right left $&left up $&up down $&down"
  let k = k + 1
end
.endc
.end
