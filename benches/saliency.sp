* bobgrad saliency bench: decisions on gradients held by the real sample-and-holds

.param vmid_level=1.1
.param w=0.1
.param margin=0.01
.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vsal vdd_sal 0 {vdd}

* bias and references
iiref 0 iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
vvmid vmid_source 0 {vmid_level}
rvmid vmid_source vmid 1k
vvth vth_source 0 {vmid_level+w}
rvth vth_source vth 1k

* controls through the drivers, frames as in the sequencer plus one idle cycle
* CLEAR stays high over the first strobe and rises again after the last one.
vsample_h sample_h_source 0 pulse(0 {vdd} 1u 2n 2n 7u 18u 17)
vsample_v sample_v_source 0 pulse(0 {vdd} 9u 2n 2n 7u 18u 17)
vstrobe strobe_source 0 pulse(0 {vdd} 17u 2n 2n 1u 18u 17)
vclear clear_source 0 pwl(0 {vdd} 18.5u {vdd} 18.502u 0 308u 0 308.002u {vdd})
rsample_h sample_h_source sample_h 10k
rsample_v sample_v_source sample_v 10k
rstrobe strobe_source strobe 10k
rclear clear_source clear 10k
xdrivers 0 0 0 sample_h sample_v strobe clear
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers

* held gradients, one pattern a frame, changed in the idle cycle
vin_h in_h 0 pwl(0u {vmid_level+w+0.05} 18.5u {vmid_level+w+0.05} 18.6u {vmid_level+w+0.05}
+ 36.5u {vmid_level+w+0.05} 36.6u {vmid_level-w-0.05} 54.5u {vmid_level-w-0.05}
+ 54.6u {vmid_level+w+0.05} 72.5u {vmid_level+w+0.05} 72.6u {vmid_level} 90.5u {vmid_level}
+ 90.6u {vmid_level+w-margin} 108.5u {vmid_level+w-margin} 108.6u {vmid_level+w+margin}
+ 126.5u {vmid_level+w+margin} 126.6u {vmid_level-w-margin} 144.5u {vmid_level-w-margin}
+ 144.6u {vmid_level-w+margin} 162.5u {vmid_level-w+margin} 162.6u {vmid_level+w+margin}
+ 180.5u {vmid_level+w+margin} 180.6u {vmid_level-w+margin} 198.5u {vmid_level-w+margin}
+ 198.6u {vmid_level-w-margin} 216.5u {vmid_level-w-margin} 216.6u {vmid_level+w-margin}
+ 234.5u {vmid_level+w-margin} 234.6u 1.4 252.5u 1.4 252.6u {vmid_level-w-margin}
+ 270.5u {vmid_level-w-margin} 270.6u 0.8 288.5u 0.8 288.6u {vmid_level+w+0.05})
vin_v in_v 0 pwl(0u {vmid_level+w+0.05} 18.5u {vmid_level+w+0.05} 18.6u {vmid_level+w+0.05}
+ 36.5u {vmid_level+w+0.05} 36.6u {vmid_level-w-0.05} 54.5u {vmid_level-w-0.05}
+ 54.6u {vmid_level} 72.5u {vmid_level} 72.6u {vmid_level-w-0.05} 90.5u {vmid_level-w-0.05}
+ 90.6u {vmid_level-w+margin} 108.5u {vmid_level-w+margin} 108.6u {vmid_level-w-margin}
+ 126.5u {vmid_level-w-margin} 126.6u {vmid_level+w+margin} 144.5u {vmid_level+w+margin}
+ 144.6u {vmid_level+w-margin} 162.5u {vmid_level+w-margin} 162.6u {vmid_level+w+margin}
+ 180.5u {vmid_level+w+margin} 180.6u {vmid_level-w+margin} 198.5u {vmid_level-w+margin}
+ 198.6u {vmid_level-w-margin} 216.5u {vmid_level-w-margin} 216.6u {vmid_level+w+margin}
+ 234.5u {vmid_level+w+margin} 234.6u 0.8 252.5u 0.8 252.6u {vmid_level-w+margin}
+ 270.5u {vmid_level-w+margin} 270.6u 1.4 288.5u 1.4 288.6u {vmid_level-w-0.05})
xhold_h in_h grad_h grad_h sample_h_t sample_h_b nbias pbias vdd 0 sample_hold
xhold_v in_v grad_v grad_v sample_v_t sample_v_b nbias pbias vdd 0 sample_hold
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f

xsaliency grad_h grad_v vmid vth strobe_t strobe_b clear_t clear_b sal vdd_sal 0 saliency
csal sal 0 20f

* Short steps over each decision. A StrongARM near balance regenerates within a
* nanosecond, and a longer implicit step holds it at its midpoint, so these
* unloaded pulse trains put a breakpoint every 0.5 ns for 400 ns after each rise.
vstep0 step0 0 pulse(0 1m 17u 0.5n 0.5n 0.5n 2n 200)
vstep1 step1 0 pulse(0 1m 35u 0.5n 0.5n 0.5n 2n 200)
vstep2 step2 0 pulse(0 1m 53u 0.5n 0.5n 0.5n 2n 200)
vstep3 step3 0 pulse(0 1m 71u 0.5n 0.5n 0.5n 2n 200)
vstep4 step4 0 pulse(0 1m 89u 0.5n 0.5n 0.5n 2n 200)
vstep5 step5 0 pulse(0 1m 107u 0.5n 0.5n 0.5n 2n 200)
vstep6 step6 0 pulse(0 1m 125u 0.5n 0.5n 0.5n 2n 200)
vstep7 step7 0 pulse(0 1m 143u 0.5n 0.5n 0.5n 2n 200)
vstep8 step8 0 pulse(0 1m 161u 0.5n 0.5n 0.5n 2n 200)
vstep9 step9 0 pulse(0 1m 179u 0.5n 0.5n 0.5n 2n 200)
vstep10 step10 0 pulse(0 1m 197u 0.5n 0.5n 0.5n 2n 200)
vstep11 step11 0 pulse(0 1m 215u 0.5n 0.5n 0.5n 2n 200)
vstep12 step12 0 pulse(0 1m 233u 0.5n 0.5n 0.5n 2n 200)
vstep13 step13 0 pulse(0 1m 251u 0.5n 0.5n 0.5n 2n 200)
vstep14 step14 0 pulse(0 1m 269u 0.5n 0.5n 0.5n 2n 200)
vstep15 step15 0 pulse(0 1m 287u 0.5n 0.5n 0.5n 2n 200)
vstep16 step16 0 pulse(0 1m 305u 0.5n 0.5n 0.5n 2n 200)

.control
save v(sal) v(grad_h) v(grad_v) v(vmid) v(vth) v(strobe_t) i(vsal)
tran 10n 310u 0 50n

* expected bit from the held values just before each strobe
compose cleared values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let decision_errors = 0
let kick_mv = 0
let release_kick_mv = 0
let min_margin_mv = 1000
let energy_fj = 0
let k = 0
while k < 17
  let rise = 17u + k * 18u
  let before = rise - 20n
  meas tran held_h find v(grad_h) at=$&before
  meas tran held_v find v(grad_v) at=$&before
  meas tran mid find v(vmid) at=$&before
  meas tran threshold find v(vth) at=$&before
  let lower = 2 * mid - threshold
  let high_h = held_h gt threshold
  let low_h = held_h lt lower
  let high_v = held_v gt threshold
  let low_v = held_v lt lower
  let want = (high_h or low_h) and (high_v or low_v) and not cleared[k]
  let distances = vector(4)
  let distances[0] = 1000 * abs(held_h - threshold)
  let distances[1] = 1000 * abs(held_h - lower)
  let distances[2] = 1000 * abs(held_v - threshold)
  let distances[3] = 1000 * abs(held_v - lower)
  if vecmin(distances) < min_margin_mv
    let min_margin_mv = vecmin(distances)
  end

  let during = rise + 0.5u
  let after = rise + 18u - 50n
  if k = 16
    let after = rise + 2.9u
  end
  meas tran level_during find v(sal) at=$&during
  meas tran level_after find v(sal) at=$&after
  if abs(level_during - want * supply) > half
    let decision_errors = decision_errors + 1
  end
  if abs(level_after - want * supply) > half
    let decision_errors = decision_errors + 1
  end

  * disturbance of each held gradient while STROBE is high, and after it falls
  let fall = rise + 1u
  let window_end = rise + 1.8u
  meas tran top_h max v(grad_h) from=$&rise to=$&fall
  meas tran bottom_h min v(grad_h) from=$&rise to=$&fall
  meas tran top_v max v(grad_v) from=$&rise to=$&fall
  meas tran bottom_v min v(grad_v) from=$&rise to=$&fall
  let swings = vector(4)
  let swings[0] = top_h - held_h
  let swings[1] = held_h - bottom_h
  let swings[2] = top_v - held_v
  let swings[3] = held_v - bottom_v
  if 1000 * vecmax(swings) > kick_mv
    let kick_mv = 1000 * vecmax(swings)
  end
  meas tran top_h max v(grad_h) from=$&fall to=$&window_end
  meas tran bottom_h min v(grad_h) from=$&fall to=$&window_end
  meas tran top_v max v(grad_v) from=$&fall to=$&window_end
  meas tran bottom_v min v(grad_v) from=$&fall to=$&window_end
  let swings[0] = top_h - held_h
  let swings[1] = held_h - bottom_h
  let swings[2] = top_v - held_v
  let swings[3] = held_v - bottom_v
  if 1000 * vecmax(swings) > release_kick_mv
    let release_kick_mv = 1000 * vecmax(swings)
  end

  * supply energy from 0.1 us before to 1.9 us after the rise
  let from = rise - 0.1u
  let to = rise + 1.9u
  meas tran charge integ i(vsal) from=$&from to=$&to
  let energy_fj = energy_fj - charge * supply * 1e15 / 17
  let k = k + 1
end

meas tran cleared_end find v(sal) at=309.5u
if abs(cleared_end) > half
  let decision_errors = decision_errors + 1
end
echo "decision_errors = $&decision_errors"
echo "min_margin_mv = $&min_margin_mv"
echo "kick_mv = $&kick_mv"
echo "release_kick_mv = $&release_kick_mv"
echo "energy_fj = $&energy_fj"

* strobe to SAL at 10 mV outside (frame 6) and 10 mV inside (frame 8)
meas tran rise_delay trig v(strobe_t) val=$&half td=124u rise=1 targ v(sal) val=$&half td=124u rise=1
meas tran fall_delay trig v(strobe_t) val=$&half td=160u rise=1 targ v(sal) val=$&half td=160u fall=1
let delay_rise_ns = rise_delay * 1e9
let delay_fall_ns = fall_delay * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* leakage between strobes
meas tran idle_charge integ i(vsal) from=255u to=259u
let leakage_na = -idle_charge / 4u * 1e9
echo "leakage_na = $&leakage_na"
.endc

.end
