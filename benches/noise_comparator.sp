bobgrad noise: one comparator edge, its sampling capacitors and its input pair

.param vmid_level=1.1
.param vth_level=1.2
.csparam vmid_level={vmid_level}
.csparam vth_level={vth_level}
.csparam supply={vdd}

* supply and the levels at the upper H edge, GRAD at the threshold
vdd vdd 0 {vdd}
vvmid vmid 0 {vmid_level}
vin in 0 dc {vth_level} ac 0
vref_track ref_track 0 {vth_level}

* phases, set by the control block
venable enable 0 {vdd}
vtrack track 0 {vdd}
vtrack_b track_b 0 0
veval_b eval_b 0 {vdd}
vtop_off top_off 0 0
vpre pre 0 0
vfire fire 0 0

xc in ref_track vmid vmid enable track track_b eval_b top_off pre fire above below vdd 0 comparator
cabove above 0 2f
cbelow below 0 2f

* A clocked latch has no operating point in its decision, so quiet sources hold
* its plates, the pair drains and the latch outputs at the levels of each phase.
* A top-level element may name a node inside a subcircuit instance in ngspice.
vx xc.x 0 dc {vmid_level} ac 0
vy xc.y 0 {vmid_level}
vbx xc.bx 0 dc {vth_level} ac 0
vby xc.by 0 {vth_level}
vp xc.p 0 {vdd}
vq xc.q 0 {vdd}
vop xc.op 0 {vdd}
voq xc.oq 0 {vdd}

* drain current difference of the pair, 1 V per A
hp probe_p 0 vp 1
hq probe probe_p vq -1

.control
* tracking: top plates on VMID, bottom plates on their inputs, tail off
op
alter @vx[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vx))) / (2 * pi * 1e6)
set top_track = "$&capacitance"
let capacitance = abs(imag(i(vbx))) / (2 * pi * 1e6)
set coupling = "$&capacitance"
alter @vx[acmag] = 0
alter @vbx[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vbx))) / (2 * pi * 1e6)
set bottom_track = "$&capacitance"
alter @vbx[acmag] = 0
echo "top_capacitance_f = $top_track"
echo "bottom_capacitance_f = $bottom_track"
echo "coupling_capacitance_f = $coupling"

* decision: plates floating at their evaluated levels, tail on, precharge off,
* the drains part way down and the latch outputs still at VDD, so that the latch
* devices are off and their thresholds are read at a small drain voltage
let plate = vmid_level - $coupling / $top_track * (vth_level - vmid_level)
let drain = supply - 0.3
alter vx dc = $&plate
alter vy dc = $&plate
alter vbx dc = $&vmid_level
alter vby dc = $&vmid_level
alter vtrack dc = 0
alter vtrack_b dc = $&supply
alter vtop_off dc = $&supply
alter vpre dc = $&supply
alter vfire dc = $&supply
alter vp dc = $&drain
alter vq dc = $&drain
op
echo "plate_v = $&v(xc.x)"
echo "drain_v = $&v(xc.p)"
echo "pair_gm_s = $&@m.xc.xmi_x.msky130_fd_pr__nfet_01v8[gm]"
echo "pair_current_a = $&@m.xc.xmi_x.msky130_fd_pr__nfet_01v8[id]"
echo "latch_n_threshold_v = $&@m.xc.xmn_p.msky130_fd_pr__nfet_01v8[vth]"
echo "latch_p_threshold_v = $&@m.xc.xmp_p.msky130_fd_pr__pfet_01v8_lvt[vth]"
alter @vx[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vx))) / (2 * pi * 1e6)
echo "top_decision_capacitance_f = $&capacitance"
alter @vx[acmag] = 0
alter @vp[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vp))) / (2 * pi * 1e6)
echo "drain_capacitance_f = $&capacitance"
alter @vp[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vop))) / (2 * pi * 1e6)
echo "output_capacitance_f = $&capacitance"
alter @vop[acmag] = 0

* drain current noise of the pair, differential
noise v(probe) vin dec 10 1 1e12
echo "pair_band_a = $&onoise_total"
setplot previous
wrdata pair.txt onoise_spectrum
.endc
.end
