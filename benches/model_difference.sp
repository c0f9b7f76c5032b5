* bobgrad model bench: difference circuit and holds against a swept PR difference

* The neighbour outputs come from sources through 100 kOhm, each with its pair
* loads. Frame k starts at t0 + k tf and takes the k-th
* difference of each list; frame 0 only settles the cell after power-up, and the
* last frame trims each axis by 8 steps at zero difference.
.param t0=30u tf=18u cm=0.9 iph=1n
.csparam t0={t0}
.csparam tf={tf}
.csparam frames=13
.csparam half={vdd/2}
.param tstop={t0+13*tf+110u}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 5u {vdd})
vnb vdd_nb 0 pwl(0 0 5u {vdd})
vbench vbench 0 pwl(0 0 5u {vdd})
vvmid vmid_source 0 pwl(0 0 5u 1.1)
rvmid vmid_source vmid 1k
vvth vth_source 0 pwl(0 0 5u 1.2)
rvth vth_source vth 1k
iiref vbench iref 100n

* control lines of the frame table, cycle n of frame k starting at t0 + k tf + n us
* The sequencer's clock costs the solver a burst of steps on every edge, so this
* block run drives the lines from pulse sources with the same edges and source
* resistance. STROBE stays low: the comparators track in cycle 15 as in a frame,
* and no decision is read here.
.param edge=1.5n
vreset_a reset_a 0 pulse(0 {vdd} {t0} {edge} {edge} 2u {tf} 13)
vreset_b reset_s reset_a pulse(0 {vdd} {t0+8u} {edge} {edge} 2u {tf} 13)
vintegrate_a integrate_a 0 pulse(0 {vdd} {t0} {edge} {edge} 6u {tf} 13)
vintegrate_b integrate_s integrate_a pulse(0 {vdd} {t0+8u} {edge} {edge} 6u {tf} 13)
vsample_h sample_h_s 0 pulse(0 {vdd} {t0} {edge} {edge} 7u {tf} 13)
vsample_v sample_v_s 0 pulse(0 {vdd} {t0+8u} {edge} {edge} 7u {tf} 13)
vaxis axis_s 0 pulse(0 {vdd} {t0+8u} {edge} {edge} 9u {tf} 13)
vclear clear_s 0 pwl(0 0 5u {vdd} 20u {vdd} 20.002u 0)
vstrobe strobe_s 0 0
raxis axis_s axis 10k
rintegrate integrate_s integrate 10k
rreset reset_s reset 10k
rsample_h sample_h_s sample_h 10k
rsample_v sample_v_s sample_v 10k
rstrobe strobe_s strobe 10k
rclear clear_s clear 10k

* the cell under uniform light of its own
xcell vdd 0 pd pr pr_left pr_right pr_up pr_down iref vmid vth
+ axis integrate reset sample_h sample_v strobe clear
+ trim_h4 trim_h3 trim_h2 trim_h1 trim_h0 trim_v4 trim_v3 trim_v2 trim_v1 trim_v0
+ grad_h grad_v sal bobgrad_cell
xpd 0 pd sky130_fd_pr__photodiode area=100 perim=40
ipd pd 0 pwl(0 0 5u {iph})
xload pr axis_t_nb axis_b_nb vmid vdd_nb 0 receptor_load

* the array's readout on the held gradients and the salient bit, as in the
* whole-cell deck
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f
creadout_sal sal 0 20f

* trims 0 until the last frame, then +8 on H and -8 on V
.param trim_at={t0+12*tf-0.5u}
vtrim_h4 trim_h4 0 0
vtrim_h3 trim_h3 0 pwl(0 0 {trim_at} 0 {trim_at+10n} {vdd})
vtrim_h2 trim_h2 0 0
vtrim_h1 trim_h1 0 0
vtrim_h0 trim_h0 0 0
vtrim_v4 trim_v4 0 pwl(0 0 {trim_at} 0 {trim_at+10n} {vdd})
vtrim_v3 trim_v3 0 pwl(0 0 {trim_at} 0 {trim_at+10n} {vdd})
vtrim_v2 trim_v2 0 0
vtrim_v1 trim_v1 0 0
vtrim_v0 trim_v0 0 0

* PR differences in mV, frames 0 to 12
*   H  0 -60 -40 -20 -8 -3 0  3  8 20 40 60 0
*   V  0  60  40  20  8  3 0 -3 -8 -20 -40 -60 0
* Each value is applied 0.5 us before its frame starts, after the frame before
* has held both axes. A pwl in a B source goes on along its last segment, so
* the list ends with a flat one.
.param e=0.2u
.param a1={t0+1*tf-0.5u} a2={t0+2*tf-0.5u} a3={t0+3*tf-0.5u} a4={t0+4*tf-0.5u}
.param a5={t0+5*tf-0.5u} a6={t0+6*tf-0.5u} a7={t0+7*tf-0.5u} a8={t0+8*tf-0.5u}
.param a9={t0+9*tf-0.5u} a10={t0+10*tf-0.5u} a11={t0+11*tf-0.5u} a12={t0+12*tf-0.5u}
bdh dh 0 v=pwl(time, 0,0, {a1},0, {a1+e},-0.06, {a2},-0.06, {a2+e},-0.04, {a3},-0.04, {a3+e},-0.02,
+ {a4},-0.02, {a4+e},-0.008, {a5},-0.008, {a5+e},-0.003, {a6},-0.003, {a6+e},0, {a7},0, {a7+e},0.003,
+ {a8},0.003, {a8+e},0.008, {a9},0.008, {a9+e},0.02, {a10},0.02, {a10+e},0.04, {a11},0.04, {a11+e},0.06,
+ {a12},0.06, {a12+e},0, {tstop+1m},0)
bright_src right_source 0 v={cm}+v(dh)/2
bleft_src left_source 0 v={cm}-v(dh)/2
bup_src up_source 0 v={cm}-v(dh)/2
bdown_src down_source 0 v={cm}+v(dh)/2
rright right_source pr_right 100k
rleft left_source pr_left 100k
rup up_source pr_up 100k
rdown down_source pr_down 100k
xload_left pr_left axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
xload_right pr_right axis_b_nb axis_t_nb vmid vdd_nb 0 neighbour_load
xload_up pr_up axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load
xload_down pr_down axis_t_nb axis_b_nb vmid vdd_nb 0 neighbour_load

* the other cells' AXIS phases
xaxis_nb axis axis_t_nb axis_b_nb vdd_nb neighbour_axis

* With the damping that the sign-off configuration gives every run (xmu), steps
* of up to 1 us move no reading by more than 0.2 mV against 200 ns.

.control
save v(grad_h) v(grad_v) v(vmid) v(reset) v(integrate) v(xcell.int)
+ v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 20n $&tstop 0 1u

echo "expect frame $&frames"
let k = 0
while k < frames
  let strobe_at = t0 + k * tf + 16u
  let read_at = strobe_at - 0.5u
  let end_h = strobe_at - 9.5u
  let end_v = strobe_at - 1.5u
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran ih find v(xcell.int) at=$&end_h
  meas tran iv find v(xcell.int) at=$&end_v
  meas tran mid_h find v(vmid) at=$&end_h
  meas tran mid_v find v(vmid) at=$&end_v
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  let dh = right - left
  let dv = up - down
  echo "frame $&k dh $&dh dv $&dv int_h $&ih vmid_h $&mid_h int_v $&iv vmid_v $&mid_v grad_h $&gh grad_v $&gv vmid $&mid"
  let k = k + 1
end

* integration time of frame 1 on H
meas tran reset_h when v(reset)=half fall=3
meas tran integrate_h when v(integrate)=half fall=3
let t_int = integrate_h - reset_h
echo "raw t_int $&t_int"

* droop over the idle time after the last frame, from once the comparators have
* let go of the held gradients
* The held levels drift in a straight line from 10 us after the strobe on, and
* 100 us give the slope of 350 us within 1 % at typical. A measure keeps seven
* digits, 1 uV on the held level, so the levels are taken from 1.1 V and the
* deck prints their changes.
let early_at = strobe_at + 10u
let late_at = early_at + 100u
let held_h = v(grad_h) - 1.1
let held_v = v(grad_v) - 1.1
meas tran gh_early find held_h at=$&early_at
meas tran gv_early find held_v at=$&early_at
meas tran gh_late find held_h at=$&late_at
meas tran gv_late find held_v at=$&late_at
let span = late_at - early_at
let droop_h = gh_late - gh_early
let droop_v = gv_late - gv_early
echo "raw droop_span $&span"
echo "raw droop_h $&droop_h"
echo "raw droop_v $&droop_v"
.endc
.end
