* bobgrad offset bench: held gradients under uniform light, before trim

.param iph=1e-9
.param first=3u
.param tf=25u
.param small=1.12
.csparam half={vdd/2}
.csparam tstop={first+2*tf+17.5u}

.include $ROOT/benches/fixture_table.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* Frame 0 only settles the cell: the first integration after start-up leaves
* GRAD about 0.9 mV from where every later one does. Frame 1 is uniform, and
* frame 2 has a small step on the right and up neighbours for the gain. The
* step comes right after the strobe of frame 1, which leaves the photoreceptors
* 9 us to settle before frame 2 integrates (about 5 us to 1 % at 1 nA).
xframes axis integrate reset sample_h sample_v strobe clear vdd frame_table
+ first={first} period={tf} frames=3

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

.param c2={first+tf+18u}
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c2} {iph} {c2+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c2} {iph} {c2+1u} {small*iph})

.control
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 20n $&tstop 0 200n

* each held gradient half a cycle before its strobe, each PR mid-integration
echo "expect frames 2"
let k = 1
while k < 3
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
