* bobgrad hold bench: droop of both held gradients of the core over 1 ms at three levels

.param prcm=0.9
.param step=0.06
.param rail=0.15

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
vreset_t reset_t_source 0 pwl(0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0 13u 0 13.002u {vdd} 15u {vdd}
+ 15.002u 0 105u 0 105.002u {vdd} 107u {vdd} 107.002u 0 505u 0 505.002u {vdd} 507u {vdd} 507.002u 0
+ 1035u 0 1035.002u {vdd} 1037u {vdd} 1037.002u 0 1043u 0 1043.002u {vdd} 1045u {vdd} 1045.002u 0
+ 1135u 0 1135.002u {vdd} 1137u {vdd} 1137.002u 0 1535u 0 1535.002u {vdd} 1537u {vdd} 1537.002u 0)
vreset_b reset_b_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 13u {vdd} 13.002u 0 15u 0
+ 15.002u {vdd} 105u {vdd} 105.002u 0 107u 0 107.002u {vdd} 505u {vdd} 505.002u 0 507u 0 507.002u {vdd}
+ 1035u {vdd} 1035.002u 0 1037u 0 1037.002u {vdd} 1043u {vdd} 1043.002u 0 1045u 0 1045.002u {vdd}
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
tran 1u 2063u 0 2u

* The pedestal is read before the next reset can kick GRAD. The droop window opens
* 10 us after the hold edge, and values are read away from the rail events.
let droop = 0
let pedestal = 0
meas tran before_h_a find v(grad_h) at=11.95u
meas tran after_h_a find v(grad_h) at=12.9u
meas tran start_h_a find v(grad_h) at=22u
let pedestal = max(pedestal, abs(after_h_a - before_h_a))
meas tran h_a_0 find v(grad_h) at=92u
let droop = max(droop, abs(h_a_0 - start_h_a))
meas tran h_a_1 find v(grad_h) at=222u
let droop = max(droop, abs(h_a_1 - start_h_a))
meas tran h_a_2 find v(grad_h) at=422u
let droop = max(droop, abs(h_a_2 - start_h_a))
meas tran h_a_3 find v(grad_h) at=492u
let droop = max(droop, abs(h_a_3 - start_h_a))
meas tran h_a_4 find v(grad_h) at=622u
let droop = max(droop, abs(h_a_4 - start_h_a))
meas tran h_a_5 find v(grad_h) at=822u
let droop = max(droop, abs(h_a_5 - start_h_a))
meas tran h_a_6 find v(grad_h) at=1022u
let droop = max(droop, abs(h_a_6 - start_h_a))
meas tran before_v_a find v(grad_v) at=19.95u
meas tran after_v_a find v(grad_v) at=20.9u
meas tran start_v_a find v(grad_v) at=30u
let pedestal = max(pedestal, abs(after_v_a - before_v_a))
meas tran v_a_0 find v(grad_v) at=100u
let droop = max(droop, abs(v_a_0 - start_v_a))
meas tran v_a_1 find v(grad_v) at=230u
let droop = max(droop, abs(v_a_1 - start_v_a))
meas tran v_a_2 find v(grad_v) at=430u
let droop = max(droop, abs(v_a_2 - start_v_a))
meas tran v_a_3 find v(grad_v) at=500u
let droop = max(droop, abs(v_a_3 - start_v_a))
meas tran v_a_4 find v(grad_v) at=630u
let droop = max(droop, abs(v_a_4 - start_v_a))
meas tran v_a_5 find v(grad_v) at=830u
let droop = max(droop, abs(v_a_5 - start_v_a))
meas tran v_a_6 find v(grad_v) at=1030u
let droop = max(droop, abs(v_a_6 - start_v_a))
meas tran before_h_b find v(grad_h) at=1041.95u
meas tran after_h_b find v(grad_h) at=1042.9u
meas tran start_h_b find v(grad_h) at=1052u
let pedestal = max(pedestal, abs(after_h_b - before_h_b))
meas tran h_b_0 find v(grad_h) at=1122u
let droop = max(droop, abs(h_b_0 - start_h_b))
meas tran h_b_1 find v(grad_h) at=1252u
let droop = max(droop, abs(h_b_1 - start_h_b))
meas tran h_b_2 find v(grad_h) at=1452u
let droop = max(droop, abs(h_b_2 - start_h_b))
meas tran h_b_3 find v(grad_h) at=1522u
let droop = max(droop, abs(h_b_3 - start_h_b))
meas tran h_b_4 find v(grad_h) at=1652u
let droop = max(droop, abs(h_b_4 - start_h_b))
meas tran h_b_5 find v(grad_h) at=1852u
let droop = max(droop, abs(h_b_5 - start_h_b))
meas tran h_b_6 find v(grad_h) at=2052u
let droop = max(droop, abs(h_b_6 - start_h_b))
meas tran before_v_b find v(grad_v) at=1049.95u
meas tran after_v_b find v(grad_v) at=1050.9u
meas tran start_v_b find v(grad_v) at=1060u
let pedestal = max(pedestal, abs(after_v_b - before_v_b))
meas tran v_b_0 find v(grad_v) at=1130u
let droop = max(droop, abs(v_b_0 - start_v_b))
meas tran v_b_1 find v(grad_v) at=1260u
let droop = max(droop, abs(v_b_1 - start_v_b))
meas tran v_b_2 find v(grad_v) at=1460u
let droop = max(droop, abs(v_b_2 - start_v_b))
meas tran v_b_3 find v(grad_v) at=1530u
let droop = max(droop, abs(v_b_3 - start_v_b))
meas tran v_b_4 find v(grad_v) at=1660u
let droop = max(droop, abs(v_b_4 - start_v_b))
meas tran v_b_5 find v(grad_v) at=1860u
let droop = max(droop, abs(v_b_5 - start_v_b))
meas tran v_b_6 find v(grad_v) at=2060u
let droop = max(droop, abs(v_b_6 - start_v_b))
let droop_mv = 1000 * droop
let pedestal_mv = 1000 * pedestal
echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "level_h_a_v = $&start_h_a"
echo "level_v_a_v = $&start_v_a"
echo "level_h_b_v = $&start_h_b"
echo "level_v_b_v = $&start_v_b"
.endc
.end
