* bobgrad core: difference circuit and both sample-and-holds

.subckt core PR_LEFT PR_RIGHT PR_UP PR_DOWN VMID GRAD_H GRAD_V
+ AXIS_T AXIS_B INTEGRATE_T INTEGRATE_B RESET_T RESET_B
+ SAMPLE_H_T SAMPLE_H_B SAMPLE_V_T SAMPLE_V_B
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ NBIAS PBIAS VDD VSS

xdifference PR_LEFT PR_RIGHT PR_UP PR_DOWN VMID INT AXIS_T AXIS_B INTEGRATE_T INTEGRATE_B RESET_T RESET_B
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ NBIAS PBIAS VDD VSS difference

* the loop is closed at the port so that the hold_loop testbench can open it
xhold_h INT GRAD_H GRAD_H SAMPLE_H_T SAMPLE_H_B NBIAS PBIAS VDD VSS sample_hold
xhold_v INT GRAD_V GRAD_V SAMPLE_V_T SAMPLE_V_B NBIAS PBIAS VDD VSS sample_hold

* estimated wire loads
cwire_int INT VSS 6f
cwire_grad_h GRAD_H VSS 4f
cwire_grad_v GRAD_V VSS 4f
cwire_left PR_LEFT VSS 2f
cwire_right PR_RIGHT VSS 2f
cwire_up PR_UP VSS 2f
cwire_down PR_DOWN VSS 2f
cwire_vmid VMID VSS 2f
cwire_nbias NBIAS VSS 3f
cwire_pbias PBIAS VSS 3f
cwire_sample_h SAMPLE_H_T VSS 2f
cwire_sample_v SAMPLE_V_T VSS 2f

.ends core
