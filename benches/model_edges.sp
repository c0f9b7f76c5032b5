* bobgrad model bench: the four window edges of the saliency block

* One decision a run: CLEAR, then the comparators track from 0.3 us (SAMPLE_V
* low, AXIS high) and STROBE rises at 1.3 us, as in cycles 15 and 16 of a frame.
* The control block moves the held gradients by bisection onto the edges. GRAD_H
* and GRAD_V sit on one edge each at once (hh with vh, then hl with vl), and each
* comparator's own output is read, so one run moves both searches a step.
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
* leave it at its midpoint, so an unloaded train puts a breakpoint every 0.5 ns
* from the strobe on (one every 1 ns put the lower edges 9 mV off at ss). The
* first run's train covers 300 ns, and FIRE comes about 165 ns after the strobe
* at ss. FIRE does not depend on the gradients, so every later train ends 20 ns
* after the first run's FIRE, where the comparators have decided within 3 ns of
* it even in the last step at ss. The bench fails unless each run's FIRE fell
* 10 ns or more inside its own train and each comparator decided.
.param fine_start=1.3u fine_end=1.6u
.csparam fine_start={fine_start}
.csparam fine_end={fine_end}
vfine fine 0 pulse(0 1m {fine_start} 0.5n 0.5n 0.5n 2n {(fine_end-fine_start)/2e-9})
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
save v(xsaliency.hh_yes) v(xsaliency.hl_yes) v(xsaliency.vh_yes) v(xsaliency.vl_yes) v(xsaliency.fire)
let half = supply / 2
let steps = 7
echo "raw fine_start $&fine_start"
echo "expect run 14"
echo "expect edge 4"
let train_end = fine_end

* side 1 puts both gradients above VMID (edges hh and vh), side 2 below (hl and vl)
let side = 1
while side < 3
  let low_h = -0.008
  let high_h = 0.008
  let low_v = -0.008
  let high_v = 0.008
  let step = 0
  while step < steps
    let offset_h = (low_h + high_h) / 2
    let offset_v = (low_v + high_v) / 2
    if side = 1
      let gh = 1.1 + width + offset_h
      let gv = 1.1 + width + offset_v
    else
      let gh = 1.1 - width - offset_h
      let gv = 1.1 - width - offset_v
    end
    alter vgrad_h dc = $&gh
    alter vgrad_v dc = $&gv
    tran 1n 2.2u 0 20n
    if side = 1
      meas tran yes_h find v(xsaliency.hh_yes) at=2.15u
      meas tran yes_v find v(xsaliency.vh_yes) at=2.15u
    else
      meas tran yes_h find v(xsaliency.hl_yes) at=2.15u
      meas tran yes_v find v(xsaliency.vl_yes) at=2.15u
    end
    meas tran fired when v(xsaliency.fire)=half rise=1 td=1.3u
    let run = steps * (side - 1) + step
    echo "run $&run fired $&fired end $&train_end yes_h $&yes_h yes_v $&yes_v"
    if run = 0
      let pulses = ceil((fired + 20e-9 - fine_start) / 2e-9)
      let train_end = fine_start + pulses * 2e-9
      alter @vfine[pulse] = [ 0 1m $&fine_start 0.5n 0.5n 0.5n 2n $&pulses ]
    end
    if yes_h > half
      let high_h = offset_h
    else
      let low_h = offset_h
    end
    if yes_v > half
      let high_v = offset_v
    else
      let low_v = offset_v
    end
    let step = step + 1
  end
  let edge_h = (low_h + high_h) / 2
  let edge_v = (low_v + high_v) / 2
  let index_h = side
  let index_v = side + 2
  echo "edge $&index_h offset $&edge_h"
  echo "edge $&index_v offset $&edge_v"
  let side = side + 1
end
.endc
.end
