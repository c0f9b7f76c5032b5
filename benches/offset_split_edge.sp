* bobgrad offset split: trip point of the upper H window edge with a gate shifted

* One decision a run, as in the model bench's edge deck: CLEAR, then the
* comparators track from 0.3 us and STROBE rises at 1.3 us. GRAD_V sits far
* outside its window, so SAL follows the upper H edge alone.
.param width=0.09
.param fine_start=85n
.csparam width={width}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vvmid vmid_source 0 1.1
rvmid vmid_source vmid 1k
vvth vth_source 0 {1.1+width}
rvth vth_source vth 1k
vgrad_h grad_h_source 0 {1.1+width}
vgrad_v grad_v_source 0 {1.14+width}
rgrad_h grad_h_source grad_h 10k
rgrad_v grad_v_source grad_v 10k

vaxis axis_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsample_v sample_v_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 0.3u {vdd} 0.302u 0)
vstrobe strobe_source 0 pwl(0 0 1.3u 0 1.302u {vdd})
vclear clear_source 0 pwl(0 {vdd} 0.15u {vdd} 0.152u 0)

* Breakpoints every 0.5 ns for 60 ns from fine_start after the strobe, so the
* StrongARM is not stepped over at its balance point. FIRE rises about 100 ns
* after the strobe at tt, 160 ns at ss and 80 ns at ff, and each run checks it.
vfine fine 0 pulse(0 1m {1.3u+fine_start} 0.5n 0.5n 0.5n 2n 30)
raxis axis_source axis 10k
rsample_v sample_v_source sample_v 10k
rstrobe strobe_source strobe 10k
rclear clear_source clear 10k
xdrivers axis 0 0 0 sample_v strobe clear
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers
xsaliency grad_h grad_v vmid vth axis_t sample_v_b strobe_t strobe_b clear_t clear_b sal vdd 0 saliency
cwire_h grad_h 0 3f
cwire_v grad_v 0 3f

.control
save v(sal) v(xsaliency.fire)
* shift runs
.endc
.end
