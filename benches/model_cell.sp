* bobgrad model bench: the whole cell with its photoreceptors over gradients across the photocurrent range

* Frame k starts at t0 + k tf. Its neighbour photocurrents
* change 25 us after the frame before started, once that frame has held both axes.
* Frame 0 only settles the cell after power-up. The levels are geometric means,
* so every photocurrent lies in 100 pA to 10 nA:
*   frames 0 to 4 at 200 pA, 5 to 8 at 1 nA, 9 to 12 at 5 nA
*   right/left   1 1 1.25 2 4, then 1 1.25 2 4 at each level
*   up/down      the inverse of right/left
.param t0=100u tf=60u vmid_level=1.1
.csparam t0={t0}
.csparam tf={tf}
.csparam frames=13
.csparam half={vdd/2}
.param tstop={t0+13*tf}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 5u {vdd})
vnb vdd_nb 0 pwl(0 0 5u {vdd})
vbench vbench 0 pwl(0 0 5u {vdd})
vvmid vmid_source 0 pwl(0 0 5u {vmid_level})
vvth vth_source 0 pwl(0 0 5u {vmid_level+0.1})
rvth vth_source vth 1k

* control lines of the frame table, cycle n of frame k starting at t0 + k tf + n us,
* from pulse sources with the sequencer's edges and source resistance
.param edge=1.5n
vreset_a reset_a 0 pulse(0 {vdd} {t0} {edge} {edge} 2u {tf} 13)
vreset_b reset_s reset_a pulse(0 {vdd} {t0+8u} {edge} {edge} 2u {tf} 13)
vintegrate_a integrate_a 0 pulse(0 {vdd} {t0} {edge} {edge} 6u {tf} 13)
vintegrate_b integrate_s integrate_a pulse(0 {vdd} {t0+8u} {edge} {edge} 6u {tf} 13)
vsample_h sample_h_s 0 pulse(0 {vdd} {t0} {edge} {edge} 7u {tf} 13)
vsample_v sample_v_s 0 pulse(0 {vdd} {t0+8u} {edge} {edge} 7u {tf} 13)
vaxis axis_s 0 pulse(0 {vdd} {t0+8u} {edge} {edge} 9u {tf} 13)
vclear clear_s 0 pwl(0 0 5u {vdd} 20u {vdd} 20.002u 0)
vstrobe strobe_s 0 0
raxis axis_s axis 10k
rintegrate integrate_s integrate 10k
rreset reset_s reset 10k
rsample_h sample_h_s sample_h 10k
rsample_v sample_v_s sample_v 10k
rstrobe strobe_s strobe 10k
rclear clear_s clear 10k

vtrim_h4 trim_h4 0 0
vtrim_h3 trim_h3 0 0
vtrim_h2 trim_h2 0 0
vtrim_h1 trim_h1 0 0
vtrim_h0 trim_h0 0 0
vtrim_v4 trim_v4 0 0
vtrim_v3 trim_v3 0 0
vtrim_v2 trim_v2 0 0
vtrim_v1 trim_v1 0 0
vtrim_v0 trim_v0 0 0

* photocurrents, each the level times a factor that steps at c_k = t0 + (k-1) tf + 25 us
* A pwl in a B source goes on along its last segment, so each ends with a flat one.
.param e=1u
.param c2={t0+tf+25u} c3={t0+2*tf+25u} c4={t0+3*tf+25u} c5={t0+4*tf+25u} c6={t0+5*tf+25u}
.param c7={t0+6*tf+25u} c8={t0+7*tf+25u} c9={t0+8*tf+25u} c10={t0+9*tf+25u} c11={t0+10*tf+25u}
.param c12={t0+11*tf+25u}
.param l1=200p l2=1n l3=5n
.param r2=1.118034 r3=1.414214 r4=2
ipd pd 0 pwl(0 0 5u {l1} {c5} {l1} {c5+e} {l2} {c9} {l2} {c9+e} {l3})
bright pd_right 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1*r2}, {c3},{l1*r2}, {c3+e},{l1*r3}, {c4},{l1*r3},
+ {c4+e},{l1*r4}, {c5},{l1*r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2*r2}, {c7},{l2*r2},
+ {c7+e},{l2*r3}, {c8},{l2*r3}, {c8+e},{l2*r4}, {c9},{l2*r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3*r2}, {c11},{l3*r2}, {c11+e},{l3*r3}, {c12},{l3*r3}, {c12+e},{l3*r4}, {tstop+1m},{l3*r4})
bleft pd_left 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1/r2}, {c3},{l1/r2}, {c3+e},{l1/r3}, {c4},{l1/r3},
+ {c4+e},{l1/r4}, {c5},{l1/r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2/r2}, {c7},{l2/r2},
+ {c7+e},{l2/r3}, {c8},{l2/r3}, {c8+e},{l2/r4}, {c9},{l2/r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3/r2}, {c11},{l3/r2}, {c11+e},{l3/r3}, {c12},{l3/r3}, {c12+e},{l3/r4}, {tstop+1m},{l3/r4})
bup pd_up 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1/r2}, {c3},{l1/r2}, {c3+e},{l1/r3}, {c4},{l1/r3},
+ {c4+e},{l1/r4}, {c5},{l1/r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2/r2}, {c7},{l2/r2},
+ {c7+e},{l2/r3}, {c8},{l2/r3}, {c8+e},{l2/r4}, {c9},{l2/r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3/r2}, {c11},{l3/r2}, {c11+e},{l3/r3}, {c12},{l3/r3}, {c12+e},{l3/r4}, {tstop+1m},{l3/r4})
bdown pd_down 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1*r2}, {c3},{l1*r2}, {c3+e},{l1*r3}, {c4},{l1*r3},
+ {c4+e},{l1*r4}, {c5},{l1*r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2*r2}, {c7},{l2*r2},
+ {c7+e},{l2*r3}, {c8},{l2*r3}, {c8+e},{l2*r4}, {c9},{l2*r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3*r2}, {c11},{l3*r2}, {c11+e},{l3*r3}, {c12},{l3*r3}, {c12+e},{l3*r4}, {tstop+1m},{l3*r4})

.control
save v(grad_h) v(grad_v) v(vmid) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 20n $&tstop 0 200n

let k = 0
while k < frames
  let strobe_at = t0 + k * tf + 16u
  let read_at = strobe_at - 0.5u
  let at_h = strobe_at - 12u
  let at_v = strobe_at - 4u
  meas tran gh find v(grad_h) at=$&read_at
  meas tran gv find v(grad_v) at=$&read_at
  meas tran mid find v(vmid) at=$&read_at
  meas tran right find v(pr_right) at=$&at_h
  meas tran left find v(pr_left) at=$&at_h
  meas tran up find v(pr_up) at=$&at_v
  meas tran down find v(pr_down) at=$&at_v
  let h = gh - mid
  let v = gv - mid
  let dh = right - left
  let dv = up - down
  echo "frame $&k grad_h $&h grad_v $&v dh $&dh dv $&dv"
  let k = k + 1
end
.endc
.end
