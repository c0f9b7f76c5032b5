photoreceptor settling after a one-decade fall in light

.param fall=20u
.param late=1m
.param stop=1.2m
.csparam fall={fall}
.csparam late={late}
.csparam stop={stop}

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd vss bias

* receptor, light falls from 1 nA to 100 pA in 1 us at 20 us
x1 pd pr pbias_pr vdd vss photoreceptor
xdiode vss pd sky130_fd_pr__photodiode area=100 perim=40
iph pd vss pwl(0 1n {fall} 1n {fall+1u} 100p)

* four neighbour pairs, one axis integrating
* The far gates stay at the old PR level through the run, as a neighbour under unchanged light would.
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

.save v(pr)

.control
tran 0.1u $&stop 0 0.5u
echo "raw fall_s $&fall"
echo "raw late_s $&late"
echo "raw stop_s $&stop"
wrdata step.txt v(pr)
.endc
.end
