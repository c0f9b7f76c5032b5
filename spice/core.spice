* bobgrad core: difference circuit and both sample-and-holds

.subckt core PR_LEFT PR_RIGHT PR_UP PR_DOWN VMID INT GRAD_H GRAD_V SENSE_H SENSE_V
+ AXIS_T AXIS_B INTEGRATE_T INTEGRATE_B RESET_T RESET_B
+ SAMPLE_H_T SAMPLE_H_B SAMPLE_V_T SAMPLE_V_B
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ NBIAS PBIAS VDD VSS

xdifference PR_LEFT PR_RIGHT PR_UP PR_DOWN VMID INT AXIS_T AXIS_B INTEGRATE_T INTEGRATE_B RESET_T RESET_B
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ NBIAS PBIAS VDD VSS difference

* Each loop closes outside the core, at the level above, so that a testbench
* can open it at SENSE.
xhold_h INT GRAD_H SENSE_H SAMPLE_H_T SAMPLE_H_B NBIAS PBIAS VDD VSS sample_hold
xhold_v INT GRAD_V SENSE_V SAMPLE_V_T SAMPLE_V_B NBIAS PBIAS VDD VSS sample_hold

.ends core
