* bobgrad power bench: mean cell supply current over a whole frame at 1 kHz

.param iph=1e-9
.csparam half={vdd/2}

.include $ROOT/benches/fixture.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* A frame at 1 kHz is one frame of activity and then about 970 us of idle, in
* which the cell draws a steady current. So one frame's charge and the idle
* current after it give the mean over a whole 1 ms period, without simulating
* the idle time. Frame 0 settles the cell, and frame 1 is the one measured.
.param t0=40u
.param tf=60u
.csparam window_start={t0+tf-2u}
.csparam window_end={t0+tf+28u}
.csparam idle_start={t0+tf+35u}
.csparam idle_end={t0+tf+95u}
.csparam period=1m
* the bench clock runs during reset and around each frame
vrun_reset run_reset 0 pwl(0 {vdd} 26u {vdd} 26.01u 0)
vrun run run_reset pulse(0 {vdd} {t0-1u} 10n 10n 24u {tf})
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vshutter shutter 0 pulse(0 {vdd} {t0} 2n 2n 2u {tf} 2)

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
* it is counted with the VDD current.
.control
save i(vdd) @iiref[current] v(strobe)
tran 20n $&idle_end 0 200n
meas tran frame_charge integ i(vdd) from=$&window_start to=$&window_end
meas tran idle_current avg i(vdd) from=$&idle_start to=$&idle_end
meas tran reference_current avg @iiref[current] from=$&idle_start to=$&idle_end
meas tran strobes when v(strobe)=$&half rise=2
let mean_current = (frame_charge + idle_current * (period - (window_end - window_start))) / period
let frame_nc = -1e9 * frame_charge
let idle_ua = -1e6 * idle_current
echo "frame_nc = $&frame_nc"
echo "idle_ua = $&idle_ua"
let vdd_ua = -1e6 * mean_current
let reference_ua = 1e6 * reference_current
let supply_ua = vdd_ua + reference_ua
echo "vdd_ua = $&vdd_ua"
echo "reference_ua = $&reference_ua"
echo "supply_ua = $&supply_ua"
echo "second_strobe_s = $&strobes"
.endc
.end
