* bobgrad hold_loop bench: both hold loops of the core, loop gain while sampling, and supply transfer

.param level=1.1
.param ripple=0.01
.csparam level={level}
.csparam ripple={ripple}
.csparam supply={vdd}

.include $ROOT/spice/core.spice

* One core serves every analysis. The control block sets the phase of each
* analysis through the DC values of the sources below, and their waveforms make
* the frame of the transient: H samples while INT moves from VMID to the level,
* holds from 7 us, and the supply sine starts at 10 us.
vdd vdd 0 dc {vdd} ac 0 sin({vdd} {ripple} 1meg 10u 0 0)
vint int_source 0 dc {level} pwl(0 1.1 2u 1.1 6u {level})
vaxis axis_source 0 dc 0
vsample_h sample_h_source 0 dc {vdd} pwl(0 {vdd} 7u {vdd} 7.002u 0)
vsample_v sample_v_source 0 dc 0
vvmid vmid_source 0 1.1
vvth vth_source 0 1.2
vpr pr_source 0 0.9

* bias, drivers and references as in the cell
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

* the core, its difference circuit parked (INTEGRATE and RESET low, trims 0) and
* INT driven through 10 kOhm
rint int_source int 10k
xcore pr pr pr pr vmid int grad_h grad_v sense_h sense_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ 0 0 0 0 0 0 0 0 0 0 nbias pbias vdd 0 core

* loops broken at SENSE
* The inductors close the loops at DC and open them above a few microhertz, and
* the capacitors drive SENSE from the probe sources there. The control block
* shorts the breaks for the closed-loop analyses.
lbreak_h grad_h sense_h 1e6
cprobe_h sense_h probe_h 1
vprobe_h probe_h 0 dc 0 ac 1
lbreak_v grad_v sense_v 1e6
cprobe_v sense_v probe_v 1
vprobe_v probe_v 0 dc 0 ac 0

* next stage: the saliency block as it is while either loop samples, its
* comparators not tracking, then its wires and the readout
xsaliency grad_h grad_v vmid vth axis_t sample_v_b strobe_t strobe_b clear_t clear_b sal vdd 0 saliency
cwire_h grad_h 0 3f
cwire_v grad_v 0 3f
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f

* threshold replicas of the inner switches, biased at HOLD by the control block
vreplica_n replica_n 0 0
xreplica_n replica_n vdd replica_n 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vreplica_p replica_p 0 0
xreplica_p replica_p 0 replica_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save v(grad_h) v(sense_h) v(grad_v) v(sense_v) v(int) v(xcore.xhold_h.hold)
echo "expect loops 2"
echo "expect ends 2"
echo "raw supply $&supply"
echo "raw ripple $&ripple"

* H samples, V holds (AXIS low)
ac dec 40 1k 100meg
let loop = -v(grad_h) / v(sense_h)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac crossing find loop_phase at=unity
meas ac low find loop_phase at=1k
echo "raw unity_hz_h $&unity"
echo "raw crossing_deg_h $&crossing"
echo "raw low_deg_h $&low"

* V samples, H holds (AXIS high)
alter vaxis dc = $&supply
alter vsample_h dc = 0
alter vsample_v dc = $&supply
alter @vprobe_h[acmag] = 0
alter @vprobe_v[acmag] = 1
ac dec 40 1k 100meg
let loop = -v(grad_v) / v(sense_v)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac crossing find loop_phase at=unity
meas ac low find loop_phase at=1k
echo "raw unity_hz_v $&unity"
echo "raw crossing_deg_v $&crossing"
echo "raw low_deg_v $&low"

* from here on both loops are closed and H samples
alter lbreak_h = 1e-12
alter lbreak_v = 1e-12
alter cprobe_h = 1e-18
alter cprobe_v = 1e-18
alter @vprobe_v[acmag] = 0
alter vaxis dc = 0
alter vsample_h dc = $&supply
alter vsample_v dc = 0

* supply to GRAD while sampling
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let vdd_sample_db = vdb(grad_h)
echo "raw vdd_sample_db $&vdd_sample_db"
alter @vdd[acmag] = 0

* inner switch thresholds with GRAD at the ends of its range, with the body
* effect of HOLD, from replicas biased at that HOLD
set target = 1.4
foreach end top bottom
  alter vint dc = $target
  op
  let hold = v(xcore.xhold_h.hold)
  let grad = v(grad_h)
  set hold_level = "$&hold"
  echo "raw end_grad_$end $&grad"
  echo "raw end_hold_$end $&hold"
  alter vreplica_n dc = $hold_level
  alter vreplica_p dc = $hold_level
  op
  let vth_n = @m.xreplica_n.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vth_p = @m.xreplica_p.msky130_fd_pr__pfet_01v8[vth]
  echo "raw end_vth_n_$end $&vth_n"
  echo "raw end_vth_p_$end $&vth_p"
  set target = 0.8
end
alter vint dc = $&level

* tracking at the end of sampling, then the supply transfer while holding
tran 10n 14u 0 10n
meas tran int_end find v(int) at=6.95u
meas tran grad_end find v(grad_h) at=6.95u
meas tran grad_held find v(grad_h) at=9u
meas tran quiet_pp pp v(grad_h) from=8u to=10u
meas tran ripple_pp pp v(grad_h) from=11u to=14u
echo "raw int_end $&int_end"
echo "raw grad_end $&grad_end"
echo "raw grad_held $&grad_held"
echo "raw quiet_pp $&quiet_pp"
echo "raw ripple_pp $&ripple_pp"
.endc
.end
