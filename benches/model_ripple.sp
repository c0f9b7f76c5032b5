* bobgrad model bench: supply to held gradient at 1 MHz, sampling and holding

.param level=1.1
.param ripple=0.01
.csparam ripple={ripple}

* H samples INT, driven through 10 kOhm, until 7 us and then holds; the supply
* sine starts at 10 us
vdd vdd 0 dc {vdd} ac 0 sin({vdd} {ripple} 1meg 10u 0 0)
vint int_source 0 dc {level}
vaxis axis_source 0 dc 0
vsample_h sample_h_source 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.002u 0)
vsample_v sample_v_source 0 dc 0
vvmid vmid_source 0 1.1
vvth vth_source 0 1.2
vpr pr_source 0 0.9

iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
raxis axis_source axis 10k
rsample_h sample_h_source sample_h 10k
rsample_v sample_v_source sample_v 10k
xdrivers axis 0 0 sample_h sample_v 0 0
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers
rvmid vmid_source vmid 1k
rvth vth_source vth 1k
rpr pr_source pr 10k
rint int_source int 10k

* the core with both loops closed, its difference circuit parked
xcore pr pr pr pr vmid int grad_h grad_v grad_h grad_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ 0 0 0 0 0 0 0 0 0 0 nbias pbias vdd 0 core

* next stage and readout
xsaliency grad_h grad_v vmid vth axis_t sample_v_b strobe_t strobe_b clear_t clear_b sal vdd 0 saliency
cwire_h grad_h 0 3f
cwire_v grad_v 0 3f
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f

.control
save v(grad_h)

* transfer while sampling, magnitude and phase
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let sampling = mag(v(grad_h))
let sampling_phase = 180 / pi * cph(v(grad_h))
echo "ripple sampling $&sampling phase_deg $&sampling_phase"
alter @vdd[acmag] = 0

* peak-to-peak while holding, from a transient
tran 10n 14u 0 10n
meas tran ripple_pp pp v(grad_h) from=11u to=14u
let holding = ripple_pp / (2 * ripple)
echo "ripple holding $&holding"
.endc
.end
