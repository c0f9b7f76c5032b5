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

# A saliency log that the core would give with a linear gain of 4.4 on H and
# 4.2 on V (4.3 on average, so the threshold is 1.1 V plus 86 mV) and a
# zero-gradient offset of -1 mV on H and +0.5 mV on V. The patterns are the
# bench's own, in volts of PR difference. Every comparator fires 105 ns after
# its strobe, 15 ns into its fine steps, and all four have decided at 110 ns.
set patterns {2 {0.023 0.023} 3 {0.017 0.023} 4 {-0.023 -0.023} 5 {-0.017 -0.023}
    6 {0.023 -0.023} 7 {0.023 -0.017} 8 {-0.023 0.023} 9 {-0.023 0.017}
    10 {0.15 -0.15} 11 {-0.15 0.15}}

proc saliency_raws {} {
    set raws [dict create supply 1.8 window 0.02 threshold 1.186 sal_cleared_start 1e-9]
    foreach k {0 1} difference {-0.002 0.002} {
        dict set raws gain_gh_$k [expr {1.099 + 4.4 * $difference}]
        dict set raws gain_gv_$k [expr {1.1005 + 4.2 * $difference}]
        dict set raws gain_mid_$k 1.1
        dict set raws gain_right_$k [expr {0.85 + $difference / 2}]
        dict set raws gain_left_$k [expr {0.85 - $difference / 2}]
        dict set raws gain_up_$k [expr {0.85 + $difference / 2}]
        dict set raws gain_down_$k [expr {0.85 - $difference / 2}]
    }
    set level 0.0
    dict for {k pattern} $::patterns {
        lassign $pattern dh dv
        set strobe [expr {28e-6 + $k * 20e-6 + 16.5e-6}]
        set gh [expr {1.1 + 4.4 * $dh}]
        set gv [expr {1.1 + 4.2 * $dv}]
        set want [expr {abs($dh) > 0.02 && abs($dv) > 0.02}]
        set next [expr {$want ? 1.8 : 1e-9}]
        dict set raws strobe_$k $strobe
        dict set raws fine_$k [expr {$strobe + 90e-9}]
        dict set raws right_$k [expr {0.85 + $dh / 2}]
        dict set raws left_$k [expr {0.85 - $dh / 2}]
        dict set raws up_$k [expr {0.85 + $dv / 2}]
        dict set raws down_$k [expr {0.85 - $dv / 2}]
        dict set raws gh_$k $gh
        dict set raws gv_$k $gv
        dict set raws mid_$k 1.1
        dict set raws edge_$k 1.186
        dict set raws sal_before_$k $level
        dict set raws sal_during_$k $next
        dict set raws sal_after_$k $next
        dict set raws fire_delay_$k 105e-9
        dict set raws decided_peak_$k 1.0
        dict set raws decided_delay_$k 110e-9
        if {$level < 0.9 && $next > 0.9} {
            dict set raws sal_rise_delay_$k 120e-9
        }
        if {$level > 0.9 && $next < 0.9} {
            dict set raws sal_fall_delay_$k 115e-9
        }
        set level $next
        dict set raws plate_h_$k [expr {$gh + 0.0001}]
        dict set raws plate_v_$k [expr {$gv - 0.0001}]
        dict set raws final_h_$k $gh
        dict set raws final_v_$k $gv
        dict set raws pre_h_$k $gh
        dict set raws pre_v_$k $gv
        foreach span {track kick release} swing {0.0005 0.004 0.0002} {
            dict set raws ${span}_low_h_$k [expr {$gh - $swing}]
            dict set raws ${span}_high_h_$k $gh
            dict set raws ${span}_low_v_$k $gv
            dict set raws ${span}_high_v_$k [expr {$gv + $swing / 2}]
        }
        if {$k < 10} {
            dict set raws charge_$k -2e-12
        }
    }
    dict set raws idle_current -2e-9
    dict set raws sal_cleared_end 1e-9
    foreach k {10 11} {
        foreach name {tail_h_v mirror_h_v int_h_v hold_h_v tail_v_v mirror_v_v int_v_v hold_v_v
                drain_a_h_v drain_b_h_v drain_a_v_v drain_b_v_v load_a_h_v load_b_h_v load_a_v_v load_b_v_v} {
            dict set raws headroom_${name}_$k 0.5
        }
    }
    return $raws
}

proc saliency_log {{changes {}} {removed {}}} {
    set raws [dict remove [dict replace [saliency_raws] {*}$changes] {*}$removed]
    set text "expect gain_frames 2\nexpect frames 10\nexpect energy_frames 8\nexpect headroom 32\n"
    dict for {name value} $raws {
        append text "raw $name $value\n"
    }
    return $text
}

proc figure {text name {digits 3}} {
    return [format %.${digits}f [dict get [benches_post::saliency $text] $name]]
}

proc figures {text names {digits 3}} {
    set figures [benches_post::saliency $text]
    return [lmap name $names {format %.${digits}f [dict get $figures $name]}]
}

# gain and threshold
test saliency-gain "gain from a 4 mV step of PR difference on each axis, and the offsets" -body {
    figures [saliency_log] {gain_h gain_v gain threshold_v v0_h_mv v0_v_mv} 4
} -result {4.4000 4.2000 4.3000 1.1860 -1.0000 0.5000}

test saliency-threshold-disagrees "a threshold that the bench set elsewhere fails" -body {
    benches_post::saliency [saliency_log {threshold 1.19}]
} -returnCodes error -result {the bench set the threshold at 1.19000 V, the measures give 1.18600 V}

test saliency-threshold-rounding "a threshold within the rounding of six-digit measures passes" -body {
    figure [saliency_log {threshold 1.1862}] threshold_v 4
} -result 1.1860

# decisions
test saliency-right "every decision right" -body {
    figures [saliency_log] {decision_errors window_misses} 0
} -result {0 0}

test saliency-wrong-during "SAL high after the strobe of a frame that must leave it low counts" -body {
    figure [saliency_log {sal_during_5 1.8 sal_after_5 1.8} {sal_fall_delay_5}] decision_errors 0
} -result 2

test saliency-wrong-late "SAL that falls before the next strobe counts once" -body {
    figure [saliency_log {sal_after_6 0.3}] decision_errors 0
} -result 1

test saliency-cleared "SAL high before the first frame or after the last CLEAR counts" -body {
    list [figure [saliency_log {sal_cleared_start 1.7}] decision_errors 0] \
        [figure [saliency_log {sal_cleared_end 1.7}] decision_errors 0]
} -result {1 1}

test saliency-half-supply "SAL is read against half the supply" -body {
    figure [saliency_log {sal_during_2 0.95 sal_after_3 0.85}] decision_errors 0
} -result 0

test saliency-early-fire "a firing edge under 5 ns into its fine steps is a window miss" -body {
    figures [saliency_log {fire_delay_7 94e-9}] {decision_errors window_misses} 0
} -result {1 1}

test saliency-late-decision "regeneration after the fine steps is a window miss" -body {
    figures [saliency_log {decided_delay_4 141e-9}] {decision_errors window_misses} 0
} -result {1 1}

test saliency-undecided "a comparator still undecided is a window miss" -body {
    figures [saliency_log {decided_peak_9 0.3} {decided_delay_9}] {decision_errors window_misses} 0
} -result {1 1}

# margins
test saliency-margin "the worst margin is V at 23 mV: (96.6 - 86) mV / 4.3" -body {
    figure [saliency_log] worst_margin_mv 4
} -result 2.4651

test saliency-margin-inside "a gradient inside the window is on its side by the edge less it" -body {
    # H of frame 3 at 17 mV held 80 mV from VMID: 6 mV inside, 1.395 mV referred
    figure [saliency_log {gh_3 1.180}] worst_margin_mv 4
} -result 1.3953

test saliency-margin-wrong-side "a gradient outside the window where it must be inside is negative" -body {
    figure [saliency_log {gh_3 1.190}] worst_margin_mv 4
} -result -0.9302

test saliency-margin-negative-side "a negative gradient is taken by its magnitude" -body {
    figure [saliency_log {gh_4 1.018}] worst_margin_mv 4
} -result -0.9302

test saliency-margin-first-last "the worst frame counts, first or last" -body {
    list [figure [saliency_log {gh_2 1.1870}] worst_margin_mv 4] [figure [saliency_log {gv_11 1.1870}] worst_margin_mv 4]
} -result {0.2326 0.2326}

# delays and swings
test saliency-delays "firing, regeneration and SAL delays in ns" -body {
    figures [saliency_log] {fire_ns decided_ns delay_rise_ns delay_fall_ns} 1
} -result {105.0 110.0 120.0 115.0}

test saliency-delay-worst "the longest SAL delay counts, first or last" -body {
    list [figure [saliency_log {sal_rise_delay_2 130e-9}] delay_rise_ns 1] \
        [figure [saliency_log {sal_rise_delay_10 130e-9}] delay_rise_ns 1]
} -result {130.0 130.0}

test saliency-swings "dips at tracking, kicks at the strobe and after it, against their references" -body {
    figures [saliency_log] {track_dip_mv kick_mv release_kick_mv track_error_mv} 2
} -result {0.50 4.00 0.20 0.10}

test saliency-kick-reference "the kick is taken from the decided level, not the level before tracking" -body {
    figure [saliency_log {pre_h_6 1.30}] kick_mv 2
} -result 4.00

test saliency-range "the full-range frame gives the high and low gradients and their settling" -body {
    figures [saliency_log {plate_h_10 1.7603 plate_v_10 0.4699}] {grad_high_v grad_low_v settle_high_mv settle_low_mv} 4
} -result {1.7600 0.4700 0.3000 0.1000}

test saliency-energy "mean supply energy of eight decisions and the idle current" -body {
    figures [saliency_log {charge_2 -3e-12 charge_9 -1e-12}] {energy_fj leakage_na} 1
} -result {3600.0 2.0}

test saliency-headroom "headroom measures are passed on under their frame" -body {
    set figures [benches_post::saliency [saliency_log {headroom_int_h_v_10 1.437 headroom_int_h_v_11 0.770}]]
    list [dict get $figures frame10_int_h_v] [dict get $figures frame11_int_h_v] [dict exists $figures frame12_int_h_v]
} -result {1.437 0.770 0}

# short and broken logs
test saliency-cut "a log cut after three decision frames fails" -body {
    benches_post::saliency [read_case saliency_cut.log]
} -returnCodes error -result {3 frames in the log, expected 10}

test saliency-gain-frame-lost "a log without the second gain frame fails" -body {
    set text [saliency_log {} {gain_gh_1}]
    benches_post::saliency $text
} -returnCodes error -result {1 gain_frames in the log, expected 2}

test saliency-frame-field-lost "a frame without its plate fails" -body {
    benches_post::saliency [saliency_log {} {plate_v_8}]
} -returnCodes error -result {missing raw measure plate_v_8}

test saliency-garbled "a gradient that is no number fails" -body {
    benches_post::saliency [saliency_log {gv_5 1.1.2}]
} -returnCodes error -result {garbled raw measure: raw gv_5 1.1.2}

test saliency-stray-regeneration "a regeneration time for a frame that never regenerated fails" -body {
    benches_post::saliency [saliency_log {decided_peak_9 0.3}]
} -returnCodes error -result {frame 9 did not regenerate but has a raw measure decided_delay_9}

test saliency-missing-delay "SAL that changed without its delay fails" -body {
    benches_post::saliency [saliency_log {} {sal_rise_delay_6}]
} -returnCodes error -result {SAL changed at frame 6 but has no raw measure sal_rise_delay_6}

cleanupTests
