* bobgrad power bench: mean cell supply current over a whole frame at 1 kHz

.param iph=1e-9
.csparam half={vdd/2}

.include $ROOT/benches/fixture.inc

vdd vdd 0 {vdd}
vnb vdd_nb 0 {vdd}
vbench vbench 0 {vdd}
vvmid vmid_source 0 1.1
vvth vth 0 1.208

* frames at 1 kHz, the second one whole inside the window
* the bench clock runs during reset and around each frame
vrun_reset run_reset 0 pwl(0 {vdd} 26u {vdd} 26.01u 0)
vrun run run_reset pulse(0 {vdd} 99u 10n 10n 24u 1m)
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd})
vshutter shutter 0 pulse(0 {vdd} 100u 2n 2n 2u 1m)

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
tran 50n 2.1m 0 100n
meas tran mean_current avg i(vdd) from=1.05m to=2.05m
meas tran reference_current avg @iiref[current] from=1.05m to=2.05m
meas tran strobes when v(strobe)=$&half rise=2
let vdd_ua = -1e6 * mean_current
let reference_ua = 1e6 * reference_current
let supply_ua = vdd_ua + reference_ua
echo "vdd_ua = $&vdd_ua"
echo "reference_ua = $&reference_ua"
echo "supply_ua = $&supply_ua"
echo "second_strobe_s = $&strobes"
.endc
.end
