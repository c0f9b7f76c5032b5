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

* the frame lines' source resistance from their *_s nodes, no strobe, and both
* trim words at 00000
raxis axis_s axis 10k
rintegrate integrate_s integrate 10k
rreset reset_s reset 10k
rsample_h sample_h_s sample_h 10k
rsample_v sample_v_s sample_v 10k
rstrobe strobe_s strobe 10k
rclear clear_s clear 10k
vstrobe strobe_s 0 0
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
