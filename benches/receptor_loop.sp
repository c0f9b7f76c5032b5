photoreceptor loop gain with its neighbour load
* The loop is closed inside the photoreceptor, so it cannot be cut from here.
* We take the return ratio of the amplifier transconductance instead, from a
* test current into PR and the gm of that same device at its operating point.
* With 1 A injected, T = gm v(pd) / (1 - gm v(pd)).

.param iph=1e-9

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd vss bias

* receptor under test
x1 pd pr pbias_pr vdd vss photoreceptor
xdiode vss pd sky130_fd_pr__photodiode area=100 perim=40
iph pd vss {iph}
iinject vss pr dc 0 ac 1

* four neighbour pairs, one axis integrating
rhold pr other 1g
chold other vss 1n
vdrain drain vss {vdd-0.45}
xpair1a drain pr tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair1b drain other tail1 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair2a drain pr tail2 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair2b drain other tail2 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair3a drain pr tail3 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair3b drain other tail3 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail3 vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair4a drain pr tail4 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair4b drain other tail4 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail4 vss vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire pr vss 20f

.save v(pd) v(pr)

.control
op
let pr_v = v(pr)
let pd_v = v(pd)
let gm_amp = @m.x1.xmamp.msky130_fd_pr__nfet_01v8[gm]
echo "raw pr_v $&pr_v"
echo "raw pd_v $&pd_v"
echo "raw gm_amp $&gm_amp"

ac dec 40 1 1e9
let product = op1.gm_amp * v(pd)
let loop = product / (1 - product)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac crossing_deg find loop_deg at=unity_hz
meas ac low_db find loop_db at=10
meas ac low_deg find loop_deg at=10
echo "raw unity_hz $&unity_hz"
echo "raw crossing_deg $&crossing_deg"
echo "raw low_db $&low_db"
echo "raw low_deg $&low_deg"
.endc
.end
