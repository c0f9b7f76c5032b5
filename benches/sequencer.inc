* frame sequencer RTL in Icarus, bridged onto analog control lines

* An earlier definition of this model wins in ngspice, so a plain run that
* does not substitute $ROOT can define it first with an absolute path.
.model bobgrad_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/bobgrad_sequencer.vvp"] delay=300p

.subckt sequencer RUN SHUTTER RST_N AXIS INTEGRATE RESET SAMPLE_H SAMPLE_V STROBE CLEAR VDD

* bench clock
* The 1 MHz clock runs while RUN is high and drops to 1 Hz otherwise, since every
* edge costs the analog solver a few short steps. Each edge is an analog ramp, so
* the solver steps finely across it: an edge that reaches Icarus inside a long
* step that is then rejected would ask Icarus to go back in time, which it cannot.
aclock RUN clock_d bench_clock
.model bench_clock d_osc cntl_array=[0 {vdd}] freq_array=[1 1e6] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p
aclock_ramp [clock_d] [clock] clock_ramp
.model clock_ramp dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=2n t_fall=2n

* inputs
* One threshold for both levels: a band between them reads as X, and a clock
* edge through X is two posedges in Verilog.
ainputs [clock SHUTTER RST_N] [clk_d shutter_d rst_n_d] sequencer_input
.model sequencer_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

arun [clk_d shutter_d rst_n_d]
+ [axis_d integrate_d reset_d sample_h_d sample_v_d strobe_d clear_d]
+ bobgrad_sequencer_rtl

* outputs
* The bridge swings 0 to 1 V with the edge, and each line is then scaled by the
* supply, so a high level stays at VDD through ripple and power-up.
aoutputs [axis_d integrate_d reset_d sample_h_d sample_v_d strobe_d clear_d]
+ [axis_u integrate_u reset_u sample_h_u sample_v_u strobe_u clear_u] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=1.5n t_fall=1.5n

baxis axis_s 0 v=v(axis_u)*v(VDD)
bintegrate integrate_s 0 v=v(integrate_u)*v(VDD)
breset reset_s 0 v=v(reset_u)*v(VDD)
bsample_h sample_h_s 0 v=v(sample_h_u)*v(VDD)
bsample_v sample_v_s 0 v=v(sample_v_u)*v(VDD)
bstrobe strobe_s 0 v=v(strobe_u)*v(VDD)
bclear clear_s 0 v=v(clear_u)*v(VDD)

* source resistance of the periphery drivers
raxis axis_s AXIS 10k
rintegrate integrate_s INTEGRATE 10k
rreset reset_s RESET 10k
rsample_h sample_h_s SAMPLE_H 10k
rsample_v sample_v_s SAMPLE_V 10k
rstrobe strobe_s STROBE 10k
rclear clear_s CLEAR 10k

.ends sequencer
