* the sequencer's frame table as pulse sources, for benches that need no logic
* Cycle n of frame k starts at first + k period + n us for the first split frames,
* and gap later for the rest. Every line leaves its source as the sequencer's
* does: a 1.5 ns edge scaled by the supply, through the periphery's 10 kOhm.

.subckt frame_table AXIS INTEGRATE RESET SAMPLE_H SAMPLE_V STROBE CLEAR VDD
+ first=5u period=20u frames=1 split=1000 gap=0 clear_end=2u
.param edge=1.5n
.param early={min(frames, split)}
.param late={max(frames - split, 0)}
.param second={first + split * period + gap}

* first train of frames
vreset_early_a reset_early_a 0 pulse(0 1 {first} {edge} {edge} 2u {period} {early})
vreset_early_b reset_early reset_early_a pulse(0 1 {first+8u} {edge} {edge} 2u {period} {early})
vintegrate_early_a integrate_early_a 0 pulse(0 1 {first} {edge} {edge} 6u {period} {early})
vintegrate_early_b integrate_early integrate_early_a pulse(0 1 {first+8u} {edge} {edge} 6u {period} {early})
vsample_h_early sample_h_early 0 pulse(0 1 {first} {edge} {edge} 7u {period} {early})
vsample_v_early sample_v_early 0 pulse(0 1 {first+8u} {edge} {edge} 7u {period} {early})
vaxis_early axis_early 0 pulse(0 1 {first+8u} {edge} {edge} 9u {period} {early})
vstrobe_early strobe_early 0 pulse(0 1 {first+16u} {edge} {edge} 1u {period} {early})

* second train, after the gap
* A pulse source with no pulse to give still needs a valid period, so the
* second train sits beyond the run with one pulse when it has none.
vreset_late_a reset_late_a reset_early pulse(0 {late > 0} {second} {edge} {edge} 2u {period} {max(late, 1)})
vreset_late_b reset_unit reset_late_a pulse(0 {late > 0} {second+8u} {edge} {edge} 2u {period} {max(late, 1)})
vintegrate_late_a integrate_late_a integrate_early pulse(0 {late > 0} {second} {edge} {edge} 6u {period} {max(late, 1)})
vintegrate_late_b integrate_unit integrate_late_a pulse(0 {late > 0} {second+8u} {edge} {edge} 6u {period} {max(late, 1)})
vsample_h_late sample_h_unit sample_h_early pulse(0 {late > 0} {second} {edge} {edge} 7u {period} {max(late, 1)})
vsample_v_late sample_v_unit sample_v_early pulse(0 {late > 0} {second+8u} {edge} {edge} 7u {period} {max(late, 1)})
vaxis_late axis_unit axis_early pulse(0 {late > 0} {second+8u} {edge} {edge} 9u {period} {max(late, 1)})
vstrobe_late strobe_unit strobe_early pulse(0 {late > 0} {second+16u} {edge} {edge} 1u {period} {max(late, 1)})

* CLEAR from the start, as while rst_n is low
vclear clear_unit 0 pwl(0 1 {clear_end} 1 {clear_end+edge} 0)

* levels follow the supply
baxis axis_s 0 v=v(axis_unit)*v(VDD)
bintegrate integrate_s 0 v=v(integrate_unit)*v(VDD)
breset reset_s 0 v=v(reset_unit)*v(VDD)
bsample_h sample_h_s 0 v=v(sample_h_unit)*v(VDD)
bsample_v sample_v_s 0 v=v(sample_v_unit)*v(VDD)
bstrobe strobe_s 0 v=v(strobe_unit)*v(VDD)
bclear clear_s 0 v=v(clear_unit)*v(VDD)

raxis axis_s AXIS 10k
rintegrate integrate_s INTEGRATE 10k
rreset reset_s RESET 10k
rsample_h sample_h_s SAMPLE_H 10k
rsample_v sample_v_s SAMPLE_V 10k
rstrobe strobe_s STROBE 10k
rclear clear_s CLEAR 10k
.ends frame_table
