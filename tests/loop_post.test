package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benches_post.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc rounded {figures {digits 3}} {
    set result {}
    foreach {name value} $figures {
        lappend result $name [format %.${digits}f $value]
    }
    return $result
}

proc log_of {raws} {
    set text ""
    foreach {name value} $raws {
        append text "raw $name $value\n"
    }
    return $text
}

# receptor_loop
set receptor {pr_v 0.964491 pd_v 0.449284 gm_amp 1.24955E-06 unity_hz 495075 crossing_deg -119.084
    low_db 41.8941 low_deg -0.187977}

test receptor-known "margin from the crossing phase, gm in uS" -body {
    rounded [benches_post::receptor_loop [log_of $receptor]]
} -result {pr_v 0.964 pd_v 0.449 gm_amp_us 1.250 loop_gain_db 41.894 unity_hz 495075.000 phase_margin_deg 60.916}

test receptor-negative-margin "a crossing past -180 deg gives a negative margin" -body {
    dict get [rounded [benches_post::receptor_loop [log_of [dict replace $receptor crossing_deg -200]]]] phase_margin_deg
} -result -20.000

test receptor-positive-feedback "a loop that starts at 180 deg fails" -body {
    benches_post::receptor_loop [log_of [dict replace $receptor low_deg 179.5]]
} -returnCodes error -result {loop phase 179.5 deg at low frequency, not near 0}

test receptor-no-gain "a loop below 0 dB at low frequency fails" -body {
    benches_post::receptor_loop [log_of [dict replace $receptor low_db -3]]
} -returnCodes error -result {no loop gain at low frequency}

test receptor-missing "a log without the crossing phase fails" -body {
    benches_post::receptor_loop [log_of [dict remove $receptor crossing_deg]]
} -returnCodes error -result {missing raw measure crossing_deg}

test receptor-garbled "a crossing that is no number fails" -body {
    benches_post::receptor_loop [log_of [dict replace $receptor crossing_deg nan]]
} -returnCodes error -result {garbled raw measure: raw crossing_deg nan}

# hold_loop
set hold_loop {supply 1.8 ripple 0.01
    unity_hz_h 357394 crossing_deg_h -106.362 low_deg_h -22.09
    unity_hz_v 360818 crossing_deg_v -106.528 low_deg_v -22.283
    vdd_sample_db -30.4866
    end_grad_top 1.3963 end_hold_top 1.10494 end_vth_n_top 0.72 end_vth_p_top -0.40
    end_grad_bottom 0.800256 end_hold_bottom 0.487915 end_vth_n_bottom 0.66 end_vth_p_bottom -0.55
    int_end 1.1 grad_end 1.0982 grad_held 1.0987 quiet_pp 8.4547e-05 ripple_pp 0.0002}

proc hold_loop_log {changes} {
    return "expect loops 2\nexpect ends 2\n[log_of [dict replace $::hold_loop {*}$changes]]"
}

test hold-loop-known "margins, switch headroom, tracking, pedestal and transfer" -body {
    rounded [benches_post::hold_loop [hold_loop_log {}]] 4
} -result {phase_margin_h_deg 73.6380 unity_h_hz 357394.0000 phase_margin_v_deg 73.4720 unity_v_hz 360818.0000 phase_margin_deg 73.4720 unity_hz 360818.0000 vdd_sample_db -30.4866 grad_bottom_v 0.8003 hold_bottom_v 0.4879 switch_n_margin_bottom_v 0.6521 switch_p_margin_bottom_v -0.0621 grad_top_v 1.3963 hold_top_v 1.1049 switch_n_margin_top_v -0.0249 switch_p_margin_top_v 0.7049 track_error_mv -1.8000 pedestal_mv 0.5000 hold_quiet_pp_mv 0.0845 vdd_hold_db -40.0000}

test hold-loop-worst-h "the worse loop sets the margin and its unity frequency, H" -body {
    set figures [benches_post::hold_loop [hold_loop_log {crossing_deg_h -120}]]
    list [dict get $figures phase_margin_deg] [dict get $figures unity_hz]
} -result {60.0 357394}

test hold-loop-worst-v "the worse loop sets the margin and its unity frequency, V" -body {
    set figures [benches_post::hold_loop [hold_loop_log {crossing_deg_v -120}]]
    list [dict get $figures phase_margin_deg] [dict get $figures unity_hz]
} -result {60.0 360818}

test hold-loop-threshold-sign "a p threshold given positive gives the same margin" -body {
    set figures [benches_post::hold_loop [hold_loop_log {end_vth_p_top 0.40}]]
    format %.4f [dict get $figures switch_p_margin_top_v]
} -result 0.7049

test hold-loop-swapped-ripple "a ripple as large at GRAD as on VDD is 0 dB" -body {
    set figures [benches_post::hold_loop [hold_loop_log {ripple_pp 0.02}]]
    format %.3f [dict get $figures vdd_hold_db]
} -result 0.000

test hold-loop-cut "a log with one loop of two fails" -body {
    benches_post::hold_loop [read_case hold_loop_cut.log]
} -returnCodes error -result {1 loops in the log, expected 2}

test hold-loop-one-end "a log with one end of GRAD fails" -body {
    set text [hold_loop_log {}]
    regsub -all -line {^raw end_\w+_bottom .*$} $text {} text
    benches_post::hold_loop $text
} -returnCodes error -result {1 ends in the log, expected 2}

test hold-loop-end-threshold "an end without its n threshold fails" -body {
    set text [hold_loop_log {}]
    regsub -line {^raw end_vth_n_top .*$} $text {} text
    benches_post::hold_loop $text
} -returnCodes error -result {missing raw measure end_vth_n_top}

test hold-loop-no-ripple "a ripple of zero fails" -body {
    benches_post::hold_loop [hold_loop_log {ripple_pp 0}]
} -returnCodes error -result {no ripple to take the supply transfer from}

test hold-loop-positive-feedback "a loop that starts at 180 deg fails" -body {
    benches_post::hold_loop [hold_loop_log {low_deg_v -178}]
} -returnCodes error -result {loop phase -178.0 deg at low frequency, not near 0}

cleanupTests
