* bobgrad ripple bench: held gradients before and after a sine appears on the supply

.param iph=1e-9
.param ripple=0.02
.param first=3u
.param tf=20u
.param small=1.12
* Frames 0 and 1 only settle the cell. The first integration after start-up
* leaves GRAD about 0.9 mV from where every later one does, and the comparators'
* kick when they start tracking in frame 1 still differs from the later frames'
* by 0.8 mV at GRAD. Frame 2 is the quiet reference. The sine starts once its
* strobe has ended and runs 1/8 period per frame ahead of the frame table,
* whose period is a whole number of microseconds, so frames 3 to 10 see the
* sample edge at eight phases exactly 45 degrees apart. It stops after frame
* 10, and frames 11 and 12 measure the gain; frame 12 comes 5 us later than
* the table's period, so the photoreceptors settle after the step.
.param frequency={1e6 + 1/(8*tf)}
.param onset={first+2*tf+18u}
.param finish={first+10*tf+18u}
.param c12={first+11*tf+18u}
.csparam half={vdd/2}
.csparam tstop={first+12*tf+5u+17.5u}
.csparam frequency={1e6 + 1/(8*tf)}
.csparam onset={first+2*tf+18u}

.include $ROOT/benches/fixture_table.inc

* the neighbours share the rippled supply, as in an array
bvdd vdd 0 v={vdd} + {ripple} * sin(2 * pi * {frequency} * (time - {onset})) * u(time - {onset}) * u({finish} - time)
bvnb vdd_nb 0 v={vdd} + {ripple} * sin(2 * pi * {frequency} * (time - {onset})) * u(time - {onset}) * u({finish} - time)
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

xframes axis integrate reset sample_h sample_v strobe clear vdd frame_table
+ first={first} period={tf} frames=13 split=12 gap=5u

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

* frame 12 carries a small step on the right and up neighbours for the gain, all else uniform
ipd pd 0 {iph}
ileft pd_left 0 {iph}
idown pd_down 0 {iph}
iright pd_right 0 pwl(0 {iph} {c12} {iph} {c12+1u} {small*iph})
iup pd_up 0 pwl(0 {iph} {c12} {iph} {c12+1u} {small*iph})

* short steps from the H sample edge to the strobe
* The step is long elsewhere. In frames 2 to 10 these unloaded trains put a
* breakpoint every 12.5 ns from cycle 6.5, half a cycle before H holds, to
* cycle 16.5, past the strobe, so both sample edges and every hold window
* are resolved alike in the quiet and the rippled frames.
.param span=10u
.param count={span/25n}
vfine2 fine2 0 pulse(0 1m {first+2*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine3 fine3 0 pulse(0 1m {first+3*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine4 fine4 0 pulse(0 1m {first+4*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine5 fine5 0 pulse(0 1m {first+5*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine6 fine6 0 pulse(0 1m {first+6*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine7 fine7 0 pulse(0 1m {first+7*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine8 fine8 0 pulse(0 1m {first+8*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine9 fine9 0 pulse(0 1m {first+9*tf+6.5u} 12.5n 12.5n 0 25n {count})
vfine10 fine10 0 pulse(0 1m {first+10*tf+6.5u} 12.5n 12.5n 0 25n {count})

.control
set wr_singlescale
save v(grad_h) v(grad_v) v(vmid) v(strobe) v(sample_h) v(sample_v) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 25n $&tstop 0 200n

* gain frames 11 and 12, each held gradient half a cycle before its strobe and
* each PR mid-integration
echo "expect frames 2"
let k = 11
while k < 13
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

* hold windows, from just after each sample edge to the rise of the strobe
echo "expect windows 8"
let r = 3
while r < 12
  meas tran hold_h when v(sample_h)=half fall=$&r
  meas tran hold_v when v(sample_v)=half fall=$&r
  meas tran decided when v(strobe)=half rise=$&r
  let start_h = hold_h + 0.3u
  let start_v = hold_v + 0.3u
  let cycles = (hold_h - onset) * frequency
  let phase = 360 * (cycles - floor(cycles))
  if r = 3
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
