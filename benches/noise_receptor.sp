bobgrad noise: one photoreceptor with its photodiode, bias and array load

.include $ROOT/benches/loads.inc

* supply and bias, one bias block per receptor as in the array
vdd vdd 0 {vdd}
iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias

* receptor, its photodiode and the four pairs it drives
xreceptor pd pr pbias_pr vdd 0 photoreceptor
xdiode 0 pd sky130_fd_pr__photodiode area=100 perim=40
iph pd 0 dc 1n ac 1
vvmid vmid 0 1.1
xload pr 0 vdd vmid vdd 0 receptor_load
cw_pd pd 0 2f
cw_pr pr 0 4f

* shot noise of the photocurrent
* A current source is silent in .noise, and the diode model makes shot noise of
* its own leakage only. The thermal noise of rshot, 4 k T R, is turned into a
* current into PD by gshot, whose gain is set in the control block so that the
* density is 2 q iph at the run's temperature. rshot carries no current.
rshot shot 0 1k
gshot pd 0 shot 0 0

* the same source into a quiet 1 MOhm, to check its density
gcheck check 0 shot 0 0
rcheck check 0 1meg noisy=0

.csparam kelvin={celsius+273.15}

.control
foreach light 1e-10 1e-9
  alter iph dc = $light
  op
  echo "receptor_pr_v_{$light} = $&v(pr)"
  echo "receptor_pd_v_{$light} = $&v(pd)"
  let shot_gain = sqrt(2 * 1.602176634e-19 * $light / (4 * 1.380649e-23 * kelvin * 1e3))
  alter gshot gain = $&shot_gain
  alter gcheck gain = $&shot_gain
  noise v(check) iph lin 2 1k 2k
  setplot previous
  let density = onoise_spectrum[0] / 1e6
  echo "shot_density_{$light} = $&density"
  alter gcheck gain = 0

  noise v(pr) iph dec 20 1 1e9
  echo "receptor_band_v_{$light} = $&onoise_total"
  setplot previous
  wrdata receptor_{$light}.txt onoise_spectrum

  * the same without the shot noise, to show its share
  alter gshot gain = 0
  noise v(pr) iph dec 20 1 1e9
  echo "receptor_band_no_shot_v_{$light} = $&onoise_total"
end
.endc
.end
