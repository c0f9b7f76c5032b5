* bobgrad model bench: the whole cell with its photoreceptors over gradients across the photocurrent range

* Frame k starts at s_k, and its neighbour photocurrents change 16 us after the
* frame before started, once that frame has held both axes and GRAD has been
* read. Frame 0 only settles the cell after power-up. The levels are geometric
* means, so every photocurrent lies in 100 pA to 10 nA:
*   frames 0 to 4 at 200 pA, 5 to 8 at 1 nA, 9 to 12 at 5 nA
*   right/left   1 1 1.25 2 4, then 1 1.25 2 4 at each level
*   up/down      the inverse of right/left
* Frames 13 to 15 hold V at 1:1 (1 nA) after H at 4:1, 10:1 and 1:10 in the same
* frame (left/right 1/4, 1/10 and 10/1 nA), so that GRAD_V is also compared where
* the H integration before it left the difference circuit far from its balance.
* The frames are spaced by the photoreceptors' settling at each level. At 200 pA
* a step of the PR difference falls by half every 5 us, and 35 us leave about
* 0.2 mV of the 23 mV step to 4:1, as the 60 us spacing before did. At 1 nA 18 us
* and at 5 nA 8 us leave under 0.01 mV. A fall of 10:1 to 1 nA, as before frames
* 13 and 15, is within 0.02 mV of its end 26 us after it, so those frames are 40 us
* apart. The photoreceptors settle from power-up at 200 pA within 0.001 mV of PR
* difference by 60 us.
.param t0=60u ta=51u tb=34u tc=24u td=40u vmid_level=1.1
.param s1={t0+ta} s2={t0+2*ta} s3={t0+3*ta} s4={t0+4*ta}
.param s5={s4+tb} s6={s4+2*tb} s7={s4+3*tb} s8={s4+4*tb}
.param s9={s8+tc} s10={s8+2*tc} s11={s8+3*tc} s12={s8+4*tc}
.param s13={s12+td} s14={s12+2*td} s15={s12+3*td}
.csparam t0={t0}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam frames=16
.csparam half={vdd/2}
.param tstop={s15+17u}
.csparam tstop={tstop}

vdd vdd 0 pwl(0 0 5u {vdd})
vnb vdd_nb 0 pwl(0 0 5u {vdd})
vbench vbench 0 pwl(0 0 5u {vdd})
vvmid vmid_source 0 pwl(0 0 5u {vmid_level})
vvth vth_source 0 pwl(0 0 5u {vmid_level+0.1})
rvth vth_source vth 1k

* control lines, one train of frames at each level
xtrain_dim 0 0 0 0 0 axis_1 integrate_1 reset_1 sample_h_1 sample_v_1 model_train
+ first={t0} period={ta} count=5 level={vdd}
xtrain_middle axis_1 integrate_1 reset_1 sample_h_1 sample_v_1 axis_2 integrate_2 reset_2 sample_h_2 sample_v_2
+ model_train first={s5} period={tb} count=4 level={vdd}
xtrain_bright axis_2 integrate_2 reset_2 sample_h_2 sample_v_2 axis_3 integrate_3 reset_3 sample_h_3 sample_v_3
+ model_train first={s9} period={tc} count=4 level={vdd}
xtrain_one_axis axis_3 integrate_3 reset_3 sample_h_3 sample_v_3 axis_s integrate_s reset_s sample_h_s sample_v_s
+ model_train first={s13} period={td} count=3 level={vdd}
vclear clear_s 0 pwl(0 0 5u {vdd} 20u {vdd} 20.002u 0)

* photocurrents, each the level times a factor that steps at c_k = s_(k-1) + 16 us
* A pwl in a B source goes on along its last segment, so each ends with a flat one.
.param e=1u
.param c2={s1+16u} c3={s2+16u} c4={s3+16u} c5={s4+16u} c6={s5+16u} c7={s6+16u}
.param c8={s7+16u} c9={s8+16u} c10={s9+16u} c11={s10+16u} c12={s11+16u}
.param c13={s12+16u} c14={s13+16u} c15={s14+16u}
.param l1=200p l2=1n l3=5n
.param r2=1.118034 r3=1.414214 r4=2
ipd pd 0 pwl(0 0 5u {l1} {c5} {l1} {c5+e} {l2} {c9} {l2} {c9+e} {l3})
bright pd_right 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1*r2}, {c3},{l1*r2}, {c3+e},{l1*r3}, {c4},{l1*r3},
+ {c4+e},{l1*r4}, {c5},{l1*r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2*r2}, {c7},{l2*r2},
+ {c7+e},{l2*r3}, {c8},{l2*r3}, {c8+e},{l2*r4}, {c9},{l2*r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3*r2}, {c11},{l3*r2}, {c11+e},{l3*r3}, {c12},{l3*r3}, {c12+e},{l3*r4},
+ {c13},{l3*r4}, {c13+e},4n, {c14},4n, {c14+e},10n, {c15},10n, {c15+e},1n, {tstop+1m},1n)
bleft pd_left 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1/r2}, {c3},{l1/r2}, {c3+e},{l1/r3}, {c4},{l1/r3},
+ {c4+e},{l1/r4}, {c5},{l1/r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2/r2}, {c7},{l2/r2},
+ {c7+e},{l2/r3}, {c8},{l2/r3}, {c8+e},{l2/r4}, {c9},{l2/r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3/r2}, {c11},{l3/r2}, {c11+e},{l3/r3}, {c12},{l3/r3}, {c12+e},{l3/r4},
+ {c13},{l3/r4}, {c13+e},1n, {c14},1n, {c14+e},1n, {c15},1n, {c15+e},10n, {tstop+1m},10n)
bup pd_up 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1/r2}, {c3},{l1/r2}, {c3+e},{l1/r3}, {c4},{l1/r3},
+ {c4+e},{l1/r4}, {c5},{l1/r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2/r2}, {c7},{l2/r2},
+ {c7+e},{l2/r3}, {c8},{l2/r3}, {c8+e},{l2/r4}, {c9},{l2/r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3/r2}, {c11},{l3/r2}, {c11+e},{l3/r3}, {c12},{l3/r3}, {c12+e},{l3/r4},
+ {c13},{l3/r4}, {c13+e},1n, {tstop+1m},1n)
bdown pd_down 0 i=pwl(time, 0,0, 5u,{l1}, {c2},{l1}, {c2+e},{l1*r2}, {c3},{l1*r2}, {c3+e},{l1*r3}, {c4},{l1*r3},
+ {c4+e},{l1*r4}, {c5},{l1*r4}, {c5+e},{l2}, {c6},{l2}, {c6+e},{l2*r2}, {c7},{l2*r2},
+ {c7+e},{l2*r3}, {c8},{l2*r3}, {c8+e},{l2*r4}, {c9},{l2*r4}, {c9+e},{l3}, {c10},{l3},
+ {c10+e},{l3*r2}, {c11},{l3*r2}, {c11+e},{l3*r3}, {c12},{l3*r3}, {c12+e},{l3*r4},
+ {c13},{l3*r4}, {c13+e},1n, {tstop+1m},1n)

* With the damping that the sign-off configuration gives every run (xmu), steps
* of up to 1 us move no reading by more than 0.25 mV against 200 ns.

.control
save v(grad_h) v(grad_v) v(vmid) v(pr_left) v(pr_right) v(pr_up) v(pr_down)
tran 20n $&tstop 0 1u

echo "expect frame $&frames"
let k = 0
while k < frames
  if k < 5
    let start = t0 + k * ta
  else
    if k < 9
      let start = t0 + 4 * ta + (k - 4) * tb
    else
      if k < 13
        let start = t0 + 4 * ta + 4 * tb + (k - 8) * tc
      else
        let start = t0 + 4 * ta + 4 * tb + 4 * tc + (k - 12) * td
      end
    end
  end
  let strobe_at = start + 16u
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
