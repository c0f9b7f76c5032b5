* bobgrad power bench: mean cell supply current over a whole frame at 1 kHz

.param iph=1e-9
.csparam half={vdd/2}

* The frame's charge is the trapezoidal integral of i(vdd), which equals the
* charge that the devices moved only under the plain trapezoidal rule. The
* damping that the configuration gives every run (xmu 0.45) put about 70 pC
* into one frame at typical that no device moved, so this bench takes xmu 0.5.
* Under the array's switching loads the plain rule rings from step to step for
* about 0.9 us after the strobe and adds about 56 pC to the frame, so the steps
* are held to 20 ns.
.option xmu=0.5

.include $ROOT/benches/fixture_table.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* A frame at 1 kHz is one frame of activity and then about 980 us of idle, in
* which the cell draws a steady current. So one frame's charge and the idle
* current after it give the mean over a whole 1 ms period, without simulating
* the idle time. Frame 0 settles the cell, and frame 1 is the one measured.
.param first=3u
.param tf=25u
.csparam window_start={first+tf-2u}
.csparam window_end={first+tf+28u}
.csparam idle_start={first+tf+35u}
.csparam idle_end={first+tf+95u}
xframes axis integrate reset sample_h sample_v strobe clear vdd frame_table
+ first={first} period={tf} frames=2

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

* uniform light
ipd pd 0 {iph}
ileft pd_left 0 {iph}
iright pd_right 0 {iph}
iup pd_up 0 {iph}
idown pd_down 0 {iph}

* The cell's own reference current is drawn from a supply too in an array, so
* it is counted with the VDD current. The frame period is the 1 ms of 1 kHz frames.
.control
save i(vdd) @iiref[current] v(strobe)
tran 20n $&idle_end 0 20n
meas tran frame_charge integ i(vdd) from=$&window_start to=$&window_end
meas tran idle_current avg i(vdd) from=$&idle_start to=$&idle_end
meas tran reference_current avg @iiref[current] from=$&idle_start to=$&idle_end
meas tran measured_strobe when v(strobe)=$&half rise=2
echo "raw frame_charge $&frame_charge"
echo "raw idle_current $&idle_current"
echo "raw reference_current $&reference_current"
echo "raw window_start $&window_start"
echo "raw window_end $&window_end"
echo "raw measured_strobe $&measured_strobe"
echo "raw period 1e-3"
.endc
.end
