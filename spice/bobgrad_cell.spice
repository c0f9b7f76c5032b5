* bobgrad pixel cell

.subckt bobgrad_cell VDD VSS PD PR PR_LEFT PR_RIGHT PR_UP PR_DOWN IREF VMID VTH
+ AXIS INTEGRATE RESET SAMPLE_H SAMPLE_V STROBE CLEAR
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ GRAD_H GRAD_V SAL

xbias IREF nbias pbias pbias_pr VDD VSS bias

xreceptor PD PR pbias_pr VDD VSS photoreceptor

xdrivers AXIS INTEGRATE RESET SAMPLE_H SAMPLE_V STROBE CLEAR
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b
+ VDD VSS drivers

* each hold loop is closed here
xcore PR_LEFT PR_RIGHT PR_UP PR_DOWN VMID int GRAD_H GRAD_V GRAD_H GRAD_V
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b
+ TRIM_H4 TRIM_H3 TRIM_H2 TRIM_H1 TRIM_H0 TRIM_V4 TRIM_V3 TRIM_V2 TRIM_V1 TRIM_V0
+ nbias pbias VDD VSS core

xsaliency GRAD_H GRAD_V VMID VTH axis_t sample_v_b strobe_t strobe_b clear_t clear_b SAL VDD VSS saliency

* wire loads, estimated
* Each group goes once its block is drawn and extracted. Pixel pitch is taken as
* 40 um, so a line across the cell is about 40 um of metal 1 or 2 at 0.1 fF/um.
* bias and receptor
cw_nbias nbias VSS 4f
cw_pbias pbias VSS 4f
cw_pbias_pr pbias_pr VSS 2f
cw_pd PD VSS 2f
cw_pr PR VSS 4f
* control lines from the drivers to the core
cw_axis_t axis_t VSS 4f
cw_axis_b axis_b VSS 4f
cw_integrate_t integrate_t VSS 4f
cw_integrate_b integrate_b VSS 4f
cw_reset_t reset_t VSS 4f
cw_reset_b reset_b VSS 4f
cw_sample_h_t sample_h_t VSS 4f
cw_sample_h_b sample_h_b VSS 4f
cw_sample_v_t sample_v_t VSS 4f
cw_sample_v_b sample_v_b VSS 4f
* control lines to the saliency block
cw_strobe_t strobe_t VSS 3f
cw_strobe_b strobe_b VSS 3f
cw_clear_t clear_t VSS 3f
cw_clear_b clear_b VSS 3f
* held gradients to the saliency block
cw_grad_h GRAD_H VSS 3f
cw_grad_v GRAD_V VSS 3f

.ends bobgrad_cell
