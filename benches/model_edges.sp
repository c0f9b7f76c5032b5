* bobgrad model bench: the four window edges of the saliency block

* One decision a run: CLEAR, then the comparators track from 0.3 us (SAMPLE_V
* low, AXIS high) and STROBE rises at 1.3 us, as in cycles 15 and 16 of a frame.
* The control block moves the held gradients by bisection onto each edge.
.param width=0.09
.csparam width={width}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vvmid vmid_source 0 1.1
rvmid vmid_source vmid 1k
vvth vth_source 0 {1.1+width}
rvth vth_source vth 1k
vgrad_h grad_h_source 0 1.1
vgrad_v grad_v_source 0 1.1
rgrad_h grad_h_source grad_h 10k
rgrad_v grad_v_source grad_v 10k

vaxis axis_source 0 pwl(0 0 0.2u 0 0.202u {vdd})
vsample_v sample_v_source 0 pwl(0 0 0.2u 0 0.202u {vdd} 0.3u {vdd} 0.302u 0)
vstrobe strobe_source 0 pwl(0 0 1.3u 0 1.302u {vdd})
vclear clear_source 0 pwl(0 {vdd} 0.15u {vdd} 0.152u 0)

* fine steps from the strobe on
* A StrongARM near balance regenerates within a nanosecond, and a longer step can
* leave it at its midpoint, so this unloaded train puts a breakpoint every 0.5 ns
* over the 300 ns after the strobe. FIRE comes about 165 ns after the strobe at
* ss, and each run checks that it fell inside the train.
vfine fine 0 pulse(0 1m 1.3u 0.5n 0.5n 0.5n 2n 150)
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
save v(sal) v(vmid) v(vth) v(xsaliency.fire)
let half = supply / 2
let far = width + 0.04
let edge = 1
while edge < 5
  let low = -0.008
  let high = 0.008
  let step = 0
  while step < 7
    let offset = (low + high) / 2
    let gh = 1.1 + far
    let gv = 1.1 + far
    if edge = 1
      let gh = 1.1 + width + offset
    end
    if edge = 2
      let gh = 1.1 - width - offset
    end
    if edge = 3
      let gv = 1.1 + width + offset
    end
    if edge = 4
      let gv = 1.1 - width - offset
    end
    alter vgrad_h dc = $&gh
    alter vgrad_v dc = $&gv
    tran 1n 2.2u 0 20n
    meas tran level find v(sal) at=2.15u
    meas tran fired when v(xsaliency.fire)=half rise=1 td=1.3u
    if fired > 1.59u
      echo "late edge $&edge step $&step fired $&fired"
    end
    if level > half
      let high = offset
    else
      let low = offset
    end
    let step = step + 1
  end
  let edge_offset = (low + high) / 2
  echo "edge $&edge offset $&edge_offset"
  let edge = edge + 1
end
.endc
.end
