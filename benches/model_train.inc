* control lines of the frame table, cycle n of frame k starting at s_k + n us,
* from pulse sources with the sequencer's edges and source resistance
.subckt model_train axis_in integrate_in reset_in sample_h_in sample_v_in
+ axis integrate reset sample_h sample_v first=0 period=1u count=1 level=1.8
.param edge=1.5n
vreset_h reset_mid reset_in pulse(0 {level} {first} {edge} {edge} 2u {period} {count})
vreset_v reset reset_mid pulse(0 {level} {first+8u} {edge} {edge} 2u {period} {count})
vintegrate_h integrate_mid integrate_in pulse(0 {level} {first} {edge} {edge} 6u {period} {count})
vintegrate_v integrate integrate_mid pulse(0 {level} {first+8u} {edge} {edge} 6u {period} {count})
vsample_h sample_h sample_h_in pulse(0 {level} {first} {edge} {edge} 7u {period} {count})
vsample_v sample_v sample_v_in pulse(0 {level} {first+8u} {edge} {edge} 7u {period} {count})
vaxis axis axis_in pulse(0 {level} {first+8u} {edge} {edge} 9u {period} {count})
.ends model_train
