* bobgrad hold_loop bench: sample-and-hold loop gain while sampling, and supply transfer

.param ripple=0.01
.csparam ripple={ripple}

* loop gain, broken at the follower output
* The inductor closes the loop at DC and opens it above a few microhertz, and the
* capacitor drives the sense input from the probe source there.
vdd vdd 0 {vdd}
iiref_loop vdd iref_loop 100n
xbias_loop iref_loop nbias_loop pbias_loop pbias_pr_loop vdd 0 bias
vin_loop in_loop_source 0 1.1
rin_loop in_loop_source in_loop 10k
cin_loop in_loop 0 1p
xhold_loop in_loop grad_loop sense_loop vdd 0 nbias_loop pbias_loop vdd 0 sample_hold
lbreak grad_loop sense_loop 1e6
cprobe sense_loop probe 1
vprobe probe 0 dc 0 ac 1
xsal_loop grad_loop vmid vmid vth 0 vdd 0 vdd sal_loop vdd 0 saliency
creadout_loop grad_loop 0 100f
cwire_loop grad_loop 0 4f

* references shared by the saliency loads
vvmid vmid_source 0 1.1
rvmid vmid_source vmid 1k
vvth vth 0 1.2

* supply to GRAD while sampling, loop closed
vdd_sample vdd_sample 0 dc {vdd} ac 1
iiref_sample vdd_sample iref_sample 100n
xbias_sample iref_sample nbias_sample pbias_sample pbias_pr_sample vdd_sample 0 bias
vin_sample in_sample_source 0 1.1
rin_sample in_sample_source in_sample 10k
cin_sample in_sample 0 1p
xhold_sample in_sample grad_sample grad_sample vdd_sample 0 nbias_sample pbias_sample vdd_sample 0 sample_hold
xsal_sample grad_sample vmid vmid vth 0 vdd_sample 0 vdd_sample sal_sample vdd_sample 0 saliency
creadout_sample grad_sample 0 100f
cwire_sample grad_sample 0 4f

* supply to GRAD while holding: samples until 10 us, then a 1 MHz sine from 20 us
vdd_hold vdd_hold 0 sin({vdd} {ripple} 1meg 20u 0 0)
iiref_hold vdd_hold iref_hold 100n
xbias_hold iref_hold nbias_hold pbias_hold pbias_pr_hold vdd_hold 0 bias
vsample sample_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rsample sample_source sample 10k
vlow low 0 0
xdrivers low low low sample low low low
+ axis_t axis_b integrate_t integrate_b reset_t reset_b sample_t sample_b sample_v_t sample_v_b
+ strobe_t strobe_b clear_t clear_b vdd_hold 0 drivers
vin_hold in_hold_source 0 1.1
rin_hold in_hold_source in_hold 10k
cin_hold in_hold 0 1p
xhold_hold in_hold grad_hold grad_hold sample_t sample_b nbias_hold pbias_hold vdd_hold 0 sample_hold
xsal_hold grad_hold vmid vmid vth 0 vdd_hold 0 vdd_hold sal_hold vdd_hold 0 saliency
creadout_hold grad_hold 0 100f
cwire_hold grad_hold 0 4f

.control
save v(grad_loop) v(sense_loop) v(grad_sample) v(grad_hold)
ac dec 40 1k 100meg
let loop = -v(grad_loop) / v(sense_loop)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_hz
meas ac vdd_sample_db find vdb(grad_sample) at=1meg
let phase_margin_deg = 180 + unity_phase
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_hz = $&unity_hz"
echo "vdd_sample_db = $&vdd_sample_db"

tran 2n 30u 0 5n
meas tran quiet_pp pp v(grad_hold) from=12u to=20u
meas tran ripple_pp pp v(grad_hold) from=22u to=30u
let vdd_hold_db = db(ripple_pp / (2 * ripple))
echo "vdd_hold_db = $&vdd_hold_db"
let quiet_mv = 1000 * quiet_pp
echo "hold_quiet_pp_mv = $&quiet_mv"
.endc
.end
