* bobgrad model bench: the whole cell in its array, each frame after a long idle

* Each frame is a transient of its own from the circuit's DC state with AXIS
* low, which is where a frame after a long idle starts: any node that nothing
* holds has leaked to its DC level by then. The photocurrents stay put through
* the frame, and the PR differences are read 1 us before it starts. Frames, in
* amperes, left right up down:
*   0  100p 400p 100p 400p    both axes 4:1 at 100 pA
*   1  200p 200p 400p 100p    V alone 4:1 at 100 pA
*   2  5n   5n   2.5n 10n     V alone 4:1 at 2.5 nA
*   3  1n   1.12n 1.12n 1n    both axes 1.12:1 at 1 nA
*   4  10n  1n   1n   1n      V 1:1 at 1 nA with H 10:1
.param first=3u vmid_level=1.1
.csparam first={first}

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 {vmid_level}
vvth vth_source 0 {vmid_level+0.1}
rvth vth_source vth 1k

* control lines
xtrain 0 0 0 0 0 axis_s integrate_s reset_s sample_h_s sample_v_s model_train
+ first={first} period=1 count=1 level={vdd}
vclear clear_s 0 0

* photocurrents, set for each frame below
ipd pd 0 1n
ileft pd_left 0 1n
iright pd_right 0 1n
iup pd_up 0 1n
idown pd_down 0 1n

.control
save v(grad_h) v(grad_v) v(vmid) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
compose lefts values 100p 200p 5n 1n 10n
compose rights values 400p 200p 5n 1.12n 1n
compose ups values 100p 400p 2.5n 1.12n 1n
compose downs values 400p 100p 10n 1n 1n
let before = first - 1u
let read_at = first + 15.5u
let stop = first + 16u

echo "expect frame 5"
let k = 0
while k < 5
  let value = lefts[k]
  alter ileft dc = $&value
  let value = rights[k]
  alter iright dc = $&value
  let value = ups[k]
  alter iup dc = $&value
  let value = downs[k]
  alter idown dc = $&value
  tran 20n $&stop 0 1u
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran right find v(pr_right) at=$&before
  meas tran left find v(pr_left) at=$&before
  meas tran up find v(pr_up) at=$&before
  meas tran down find v(pr_down) at=$&before
  let h = gh - mid
  let v = gv - mid
  let dh = right - left
  let dv = up - down
  echo "frame $&k grad_h $&h grad_v $&v dh $&dh dv $&dv"
  let k = k + 1
end
.endc
.end
