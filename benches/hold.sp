* bobgrad hold bench: droop of both held gradients of the core over 1 ms at three levels

.param prcm=0.9
.param step=0.15
.param rail=0.15
.param reset_length=1u

.include $ROOT/spice/core.spice

vdd vdd 0 {vdd}
iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
vvmid vmid_source 0 1.1
rvmid vmid_source vmid 1k

* neighbour outputs through their source impedance and array load
vpr_left pr_left_source 0 pwl(0 {prcm-0.5*(step)} 55u {prcm-0.5*(step)} 55.1u {prcm-0.5*(rail)} 
+ 455u {prcm-0.5*(rail)} 455.1u {prcm-0.5*(-rail)} 1015u {prcm-0.5*(-rail)} 1015.1u {prcm} 
+ 1085u {prcm} 1085.1u {prcm-0.5*(-rail)} 1485u {prcm-0.5*(-rail)} 1485.1u {prcm-0.5*(rail)})
rpr_left pr_left_source pr_left 10k
cpr_left pr_left 0 190f
vpr_right pr_right_source 0 pwl(0 {prcm+0.5*(step)} 55u {prcm+0.5*(step)} 55.1u {prcm+0.5*(rail)} 
+ 455u {prcm+0.5*(rail)} 455.1u {prcm+0.5*(-rail)} 1015u {prcm+0.5*(-rail)} 1015.1u {prcm} 
+ 1085u {prcm} 1085.1u {prcm+0.5*(-rail)} 1485u {prcm+0.5*(-rail)} 1485.1u {prcm+0.5*(rail)})
rpr_right pr_right_source pr_right 10k
cpr_right pr_right 0 190f
vpr_down pr_down_source 0 pwl(0 {prcm-0.5*(-step)} 55u {prcm-0.5*(-step)} 55.1u {prcm-0.5*(-step)} 
+ 455u {prcm-0.5*(-step)} 455.1u {prcm-0.5*(-step)} 1015u {prcm-0.5*(-step)} 
+ 1015.1u {prcm-0.5*(step)} 1085u {prcm-0.5*(step)} 1085.1u {prcm-0.5*(step)} 
+ 1485u {prcm-0.5*(step)} 1485.1u {prcm-0.5*(step)})
rpr_down pr_down_source pr_down 10k
cpr_down pr_down 0 190f
vpr_up pr_up_source 0 pwl(0 {prcm+0.5*(-step)} 55u {prcm+0.5*(-step)} 55.1u {prcm+0.5*(-step)} 
+ 455u {prcm+0.5*(-step)} 455.1u {prcm+0.5*(-step)} 1015u {prcm+0.5*(-step)} 
+ 1015.1u {prcm+0.5*(step)} 1085u {prcm+0.5*(step)} 1085.1u {prcm+0.5*(step)} 
+ 1485u {prcm+0.5*(step)} 1485.1u {prcm+0.5*(step)})
rpr_up pr_up_source pr_up 10k
cpr_up pr_up 0 190f

* control lines, each phase and its complement from the bench through 10 kOhm
* phases: frame A, rail up, rail down, frame B, rail down, rail up
vaxis_t axis_t_source 0 pwl(0 0 13u 0 13.002u {vdd} 22u {vdd} 22.002u 0 1043u 0 1043.002u {vdd}
+ 1052u {vdd} 1052.002u 0)
vaxis_b axis_b_source 0 pwl(0 {vdd} 13u {vdd} 13.002u 0 22u 0 22.002u {vdd} 1043u {vdd} 1043.002u 0
+ 1052u 0 1052.002u {vdd})
* The level frames reset for one cycle, not two, and so integrate for five: with
* four, the held levels stop about 15 mV short of 0.8 and 1.4 V at ss and 70 C.
vreset_t reset_t_source 0 pwl(0 0 5u 0 5.002u {vdd} {5u+reset_length} {vdd} {5.002u+reset_length} 0
+ 13u 0 13.002u {vdd} {13u+reset_length} {vdd} {13.002u+reset_length} 0
+ 105u 0 105.002u {vdd} 107u {vdd} 107.002u 0 505u 0 505.002u {vdd} 507u {vdd} 507.002u 0
+ 1035u 0 1035.002u {vdd} {1035u+reset_length} {vdd} {1035.002u+reset_length} 0
+ 1043u 0 1043.002u {vdd} {1043u+reset_length} {vdd} {1043.002u+reset_length} 0
+ 1135u 0 1135.002u {vdd} 1137u {vdd} 1137.002u 0 1535u 0 1535.002u {vdd} 1537u {vdd} 1537.002u 0)
vreset_b reset_b_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 {5u+reset_length} 0 {5.002u+reset_length} {vdd}
+ 13u {vdd} 13.002u 0 {13u+reset_length} 0 {13.002u+reset_length} {vdd}
+ 105u {vdd} 105.002u 0 107u 0 107.002u {vdd} 505u {vdd} 505.002u 0 507u 0 507.002u {vdd}
+ 1035u {vdd} 1035.002u 0 {1035u+reset_length} 0 {1035.002u+reset_length} {vdd}
+ 1043u {vdd} 1043.002u 0 {1043u+reset_length} 0 {1043.002u+reset_length} {vdd}
+ 1135u {vdd} 1135.002u 0 1137u 0 1137.002u {vdd} 1535u {vdd} 1535.002u 0 1537u 0 1537.002u {vdd})
vintegrate_t integrate_t_source 0 pwl(0 0 5u 0 5.002u {vdd} 11u {vdd} 11.002u 0 13u 0 13.002u {vdd}
+ 19u {vdd} 19.002u 0 105u 0 105.002u {vdd} 115u {vdd} 115.002u 0 505u 0 505.002u {vdd} 515u {vdd}
+ 515.002u 0 1035u 0 1035.002u {vdd} 1041u {vdd} 1041.002u 0 1043u 0 1043.002u {vdd} 1049u {vdd}
+ 1049.002u 0 1135u 0 1135.002u {vdd} 1145u {vdd} 1145.002u 0 1535u 0 1535.002u {vdd} 1545u {vdd}
+ 1545.002u 0)
vintegrate_b integrate_b_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 11u 0 11.002u {vdd} 13u {vdd} 13.002u 0
+ 19u 0 19.002u {vdd} 105u {vdd} 105.002u 0 115u 0 115.002u {vdd} 505u {vdd} 505.002u 0 515u 0
+ 515.002u {vdd} 1035u {vdd} 1035.002u 0 1041u 0 1041.002u {vdd} 1043u {vdd} 1043.002u 0 1049u 0
+ 1049.002u {vdd} 1135u {vdd} 1135.002u 0 1145u 0 1145.002u {vdd} 1535u {vdd} 1535.002u 0 1545u 0
+ 1545.002u {vdd})
vsample_h_t sample_h_t_source 0 pwl(0 0 5u 0 5.002u {vdd} 12u {vdd} 12.002u 0 1035u 0 1035.002u {vdd}
+ 1042u {vdd} 1042.002u 0)
vsample_h_b sample_h_b_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 12u 0 12.002u {vdd} 1035u {vdd} 1035.002u 0
+ 1042u 0 1042.002u {vdd})
vsample_v_t sample_v_t_source 0 pwl(0 0 13u 0 13.002u {vdd} 20u {vdd} 20.002u 0 1043u 0 1043.002u {vdd}
+ 1050u {vdd} 1050.002u 0)
vsample_v_b sample_v_b_source 0 pwl(0 {vdd} 13u {vdd} 13.002u 0 20u 0 20.002u {vdd} 1043u {vdd} 1043.002u 0
+ 1050u 0 1050.002u {vdd})
raxis_t axis_t_source axis_t 10k
raxis_b axis_b_source axis_b 10k
rreset_t reset_t_source reset_t 10k
rreset_b reset_b_source reset_b 10k
rintegrate_t integrate_t_source integrate_t 10k
rintegrate_b integrate_b_source integrate_b 10k
rsample_h_t sample_h_t_source sample_h_t 10k
rsample_h_b sample_h_b_source sample_h_b 10k
rsample_v_t sample_v_t_source sample_v_t 10k
rsample_v_b sample_v_b_source sample_v_b 10k
vlow low 0 0

* each hold loop closed at its SENSE input, as in the cell
xcore pr_left pr_right pr_up pr_down vmid int grad_h grad_v grad_h grad_v
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ low low low low low low low low low low nbias pbias vdd 0 core

* readout load
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f

* Junction gmin is lowered because the default of 1 pS per junction alone would
* leak 1 pA from a hold node at 1 V, which is as much as the whole droop budget.
.options gmin=1e-15

.control
save v(grad_h) v(grad_v)
echo "expect windows 4"
echo "expect samples 28"
tran 1u 2063u 0 2u

* each window: GRAD either side of its hold edge, 10 us after it, then at seven
* times away from the rail events
* The pedestal is read before the next reset can kick GRAD.
let edge = 12u
foreach frame a b
  foreach axis h v
    let before_at = edge - 0.05u
    let after_at = edge + 0.9u
    let start_at = edge + 10u
    meas tran before find v(grad_$axis) at=$&before_at
    meas tran after find v(grad_$axis) at=$&after_at
    meas tran start find v(grad_$axis) at=$&start_at
    echo "raw before_{$axis}_$frame $&before"
    echo "raw after_{$axis}_$frame $&after"
    echo "raw start_{$axis}_$frame $&start"
    let index = 0
    foreach delay 70u 200u 400u 470u 600u 800u 1000u
      let sample_at = start_at + $delay
      meas tran sample find v(grad_$axis) at=$&sample_at
      echo "raw sample_{$axis}_{$frame}_$&index $&sample"
      let index = index + 1
    end
    let edge = edge + 8u
  end
  let edge = edge + 1014u
end
.endc
.end
