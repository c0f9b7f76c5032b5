#!/usr/bin/env tclsh
# tclsh scripts/benches_post.tcl BENCH, for the hold, step, receptor_loop, hold_loop and saliency benches

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval benches_post {
    # the held range of GRAD that the hold bench must reach
    variable held_low 0.8
    variable held_high 1.4
}

# raw measures whose names match PATTERN, as a dict of the first capture to the value
proc benches_post::matching {raws pattern} {
    set found [dict create]
    dict for {name value} $raws {
        if {[regexp "^$pattern\$" $name -> key]} {
            dict set found $key $value
        }
    }
    return $found
}

# the value of one raw measure that must be there
proc benches_post::value {raws name} {
    if {![dict exists $raws $name]} {
        error "missing raw measure $name"
    }
    return [dict get $raws $name]
}

# hold: each window's level 10 us after its hold edge, the samples over 1 ms
# after it, and GRAD either side of the hold edge
proc benches_post::hold {text} {
    variable held_low
    variable held_high
    set raws [measure::raw $text {}]
    set starts [matching $raws {start_([hv]_[a-z])}]
    measure::check_count $text windows [dict size $starts]
    set samples [matching $raws {sample_([hv]_[a-z]_\d+)}]
    measure::check_count $text samples [dict size $samples]

    set droop 0.0
    dict for {key sample} $samples {
        set window [join [lrange [split $key _] 0 1] _]
        if {![dict exists $starts $window]} {
            error "sample $key belongs to no window"
        }
        set droop [expr {max($droop, abs($sample - [dict get $starts $window]))}]
    }
    set pedestal 0.0
    set levels {}
    dict for {window start} $starts {
        if {[dict size [matching $samples "(${window}_\\d+)"]] == 0} {
            error "window $window has no sample"
        }
        set before [value $raws before_$window]
        set after [value $raws after_$window]
        set pedestal [expr {max($pedestal, abs($after - $before))}]
        lappend levels level_${window}_v $start
    }

    set values [dict values $starts]
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]
    if {$lowest > $held_low || $highest < $held_high} {
        error [format "held levels %.3f to %.3f V fall short of %.1f to %.1f V" \
            $lowest $highest $held_low $held_high]
    }
    return [list droop_mv [expr {1000.0 * $droop}] pedestal_mv [expr {1000.0 * $pedestal}] {*}$levels]
}

# step: PR settling from the trace of time and PR, with the times of the light's
# fall, of the late reading and of the end of the run
proc benches_post::step {text table} {
    set raws [measure::raw $text {fall_s late_s stop_s}]
    set fall [dict get $raws fall_s]
    set late [dict get $raws late_s]
    set stop [dict get $raws stop_s]
    set times {}
    set values {}
    foreach row $table {
        if {[llength $row] != 2} {
            error "expected time and PR in each row"
        }
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }

    # a trace cut short of the run's end cannot give the final level
    if {[llength $times] < 2 || abs([lindex $times end] - $stop) > 1e-6 * $stop} {
        error "the trace ends at [lindex $times end] s, not at the end of the run ($stop s)"
    }
    set start [measure::value_at $times $values $fall]
    set final [lindex $values end]
    set drop [expr {$start - $final}]
    if {$drop == 0} {
        error "PR did not move"
    }
    set band [expr {0.1 * abs($drop)}]

    # last time that PR is outside the band around its final level
    set index [expr {[llength $times] - 1}]
    while {$index > 0 && abs([lindex $values $index] - $final) <= $band} {
        incr index -1
    }
    if {[lindex $times $index] < $fall} {
        error "PR stayed inside the band from before the fall"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set e0 [expr {abs([lindex $values $index] - $final) - $band}]
    set e1 [expr {abs([lindex $values $index+1] - $final) - $band}]
    set settled [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]

    set late_value [measure::value_at $times $values $late]
    return [list step_mv [expr {1000.0 * $drop}] \
        drift_uv [expr {1e6 * ($late_value - $final)}] \
        settle_us [expr {1e6 * ($settled - $fall)}]]
}

# phase margin of a loop from its phase at the unity-gain crossing, the phase
# at low frequency telling that the loop feeds back negatively there
proc benches_post::margin {crossing_deg low_deg} {
    if {abs($low_deg) >= 90} {
        error [format "loop phase %.1f deg at low frequency, not near 0" $low_deg]
    }
    return [expr {180.0 + $crossing_deg}]
}

# receptor_loop: the photoreceptor's return ratio
proc benches_post::receptor_loop {text} {
    set raws [measure::raw $text {pr_v pd_v gm_amp low_db low_deg unity_hz crossing_deg}]
    if {[dict get $raws low_db] <= 0} {
        error "no loop gain at low frequency"
    }
    return [list pr_v [dict get $raws pr_v] pd_v [dict get $raws pd_v] \
        gm_amp_us [expr {1e6 * [dict get $raws gm_amp]}] \
        loop_gain_db [dict get $raws low_db] \
        unity_hz [dict get $raws unity_hz] \
        phase_margin_deg [margin [dict get $raws crossing_deg] [dict get $raws low_deg]]]
}

# hold_loop: both hold loops while sampling, the switch headroom at both ends of
# GRAD, tracking, pedestal and the supply transfer
proc benches_post::hold_loop {text} {
    set raws [measure::raw $text {}]
    set unities [matching $raws {unity_hz_(\w+)}]
    measure::check_count $text loops [dict size $unities]
    set ends [matching $raws {end_hold_(\w+)}]
    measure::check_count $text ends [dict size $ends]
    measure::raw $text {supply vdd_sample_db int_end grad_end grad_held quiet_pp ripple_pp ripple}
    set supply [dict get $raws supply]

    set figures {}
    set worst ""
    foreach axis [lsort [dict keys $unities]] {
        set phase_margin [margin [value $raws crossing_deg_$axis] [value $raws low_deg_$axis]]
        set unity [dict get $unities $axis]
        lappend figures phase_margin_${axis}_deg $phase_margin unity_${axis}_hz $unity
        if {$worst eq "" || $phase_margin < $worst} {
            set worst $phase_margin
            set worst_unity $unity
        }
    }
    lappend figures phase_margin_deg $worst unity_hz $worst_unity
    lappend figures vdd_sample_db [dict get $raws vdd_sample_db]

    # The n branch of the inner switch needs VDD - Vth_n above HOLD, the p
    # branch needs HOLD above |Vth_p|, and either one is enough.
    foreach end [lsort [dict keys $ends]] {
        set hold [dict get $ends $end]
        lappend figures grad_${end}_v [value $raws end_grad_$end] hold_${end}_v $hold \
            switch_n_margin_${end}_v [expr {$supply - [value $raws end_vth_n_$end] - $hold}] \
            switch_p_margin_${end}_v [expr {$hold - abs([value $raws end_vth_p_$end])}]
    }

    set ripple [dict get $raws ripple]
    set ripple_pp [dict get $raws ripple_pp]
    if {$ripple <= 0 || $ripple_pp <= 0} {
        error "no ripple to take the supply transfer from"
    }
    lappend figures track_error_mv [expr {1000.0 * ([dict get $raws grad_end] - [dict get $raws int_end])}] \
        pedestal_mv [expr {1000.0 * ([dict get $raws grad_held] - [dict get $raws grad_end])}] \
        hold_quiet_pp_mv [expr {1000.0 * [dict get $raws quiet_pp]}] \
        vdd_hold_db [expr {20.0 * log10($ripple_pp / (2.0 * $ripple))}]
    return $figures
}

# saliency: the gain and threshold from the two gain frames, then every decision
# frame against the PR differences that the core saw
proc benches_post::saliency {text} {
    set raws [measure::raw $text {}]
    set calibration [matching $raws {gain_gh_(\d+)}]
    measure::check_count $text gain_frames [dict size $calibration]
    set strobes [matching $raws {strobe_(\d+)}]
    measure::check_count $text frames [dict size $strobes]
    set charges [dict values [matching $raws {charge_(\d+)}]]
    measure::check_count $text energy_frames [llength $charges]
    set headroom [matching $raws {headroom_(\w+)}]
    measure::check_count $text headroom [dict size $headroom]
    measure::raw $text {supply window threshold sal_cleared_start sal_cleared_end idle_current}
    set supply [dict get $raws supply]
    set half [expr {$supply / 2.0}]
    set window [dict get $raws window]

    # gain
    if {[lsort -integer [dict keys $calibration]] ne {0 1}} {
        error "gain frames [dict keys $calibration], expected 0 and 1"
    }
    foreach k {0 1} {
        foreach name {gh gv mid right left up down} {
            set $name$k [value $raws gain_${name}_$k]
        }
    }
    set step_h [expr {($right1 - $left1) - ($right0 - $left0)}]
    set step_v [expr {($up1 - $down1) - ($up0 - $down0)}]
    if {$step_h == 0 || $step_v == 0} {
        error "the gain frames have the same PR difference"
    }
    set gain_h [expr {($gh1 - $gh0) / $step_h}]
    set gain_v [expr {($gv1 - $gv0) / $step_v}]
    set gain [expr {($gain_h + $gain_v) / 2.0}]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    # The raw measures carry six digits, which can leave the two 0.1 mV apart.
    set threshold [expr {$mid1 + $window * $gain}]
    if {abs($threshold - [dict get $raws threshold]) > 5e-4} {
        error [format "the bench set the threshold at %.5f V, the measures give %.5f V" \
            [dict get $raws threshold] $threshold]
    }

    # decision frames
    set frames [lsort -integer [dict keys $strobes]]
    set errors 0
    if {[dict get $raws sal_cleared_start] > $half} {
        incr errors
    }
    set misses 0
    set worst_margin ""
    set fire 0.0
    set decided 0.0
    set delay_rise 0.0
    set delay_fall 0.0
    set track_error 0.0
    set swings [dict create track 0.0 kick 0.0 release 0.0]
    set high_level ""
    set low_level ""
    foreach k $frames {
        foreach name {right left up down gh gv mid edge sal_before sal_during sal_after fire_delay
                decided_peak plate_h plate_v final_h final_v pre_h pre_v fine} {
            set $name [value $raws ${name}_$k]
        }
        set strobe [dict get $strobes $k]
        set dh [expr {$right - $left}]
        set dv [expr {$up - $down}]
        set want [expr {abs($dh) > $window && abs($dv) > $window}]

        # held gradients against the window, in mV referred, positive on the expected side
        set margin_h [expr {1000.0 * (abs($gh - $mid) - ($edge - $mid)) / $gain}]
        set margin_v [expr {1000.0 * (abs($gv - $mid) - ($edge - $mid)) / $gain}]
        if {abs($dh) < $window} {
            set margin_h [expr {-$margin_h}]
        }
        if {abs($dv) < $window} {
            set margin_v [expr {-$margin_v}]
        }
        set frame_margin [expr {min($margin_h, $margin_v)}]
        if {$worst_margin eq "" || $frame_margin < $worst_margin} {
            set worst_margin $frame_margin
        }

        # SAL just after the strobe and just before the next one
        set level [expr {$want ? $supply : 0.0}]
        if {abs($sal_during - $level) > $half} {
            incr errors
        }
        if {abs($sal_after - $level) > $half} {
            incr errors
        }

        # firing edge and regeneration inside the fine steps
        set fire [expr {max($fire, 1e9 * $fire_delay)}]
        set fire_at [expr {$strobe + $fire_delay}]
        set has_decided [dict exists $raws decided_delay_$k]
        if {$decided_peak > 0.5} {
            if {!$has_decided} {
                error "frame $k regenerated but has no raw measure decided_delay_$k"
            }
            set decided_delay [dict get $raws decided_delay_$k]
            set decided [expr {max($decided, 1e9 * $decided_delay)}]
            if {$fire_at < $fine + 5e-9 || $strobe + $decided_delay > $fine + 50e-9} {
                incr misses
            }
        } elseif {$has_decided} {
            error "frame $k did not regenerate but has a raw measure decided_delay_$k"
        } else {
            incr misses
        }

        # strobe to SAL where SAL changes
        set rose [expr {$sal_before < $half && $sal_during > $half}]
        set fell [expr {$sal_before > $half && $sal_during < $half}]
        foreach {edge_name changed} [list rise $rose fall $fell] {
            set present [dict exists $raws sal_${edge_name}_delay_$k]
            if {$changed && !$present} {
                error "SAL changed at frame $k but has no raw measure sal_${edge_name}_delay_$k"
            }
            if {!$changed && $present} {
                error "SAL did not change at frame $k but has a raw measure sal_${edge_name}_delay_$k"
            }
            if {$changed} {
                set delay_name delay_$edge_name
                set $delay_name [expr {max([set $delay_name], 1e9 * [dict get $raws sal_${edge_name}_delay_$k])}]
            }
        }

        # the plates against the recovered gradients
        set error_h [expr {abs($plate_h - $final_h)}]
        set error_v [expr {abs($plate_v - $final_v)}]
        set track_error [expr {max($track_error, $error_h, $error_v)}]
        if {$high_level eq "" || $final_h > $high_level} {
            set high_level $final_h
            set settle_high $error_h
        }
        if {$low_level eq "" || $final_v < $low_level} {
            set low_level $final_v
            set settle_low $error_v
        }

        # GRAD when tracking starts against its level before, and around the
        # strobe against the level that was decided on
        foreach span {track kick release} {
            if {$span eq "track"} {
                set reference_h $pre_h
                set reference_v $pre_v
            } else {
                set reference_h $gh
                set reference_v $gv
            }
            set swing [expr {max(
                $reference_h - [value $raws ${span}_low_h_$k], [value $raws ${span}_high_h_$k] - $reference_h,
                $reference_v - [value $raws ${span}_low_v_$k], [value $raws ${span}_high_v_$k] - $reference_v)}]
            dict set swings $span [expr {max([dict get $swings $span], $swing)}]
        }
    }
    if {[dict get $raws sal_cleared_end] > $half} {
        incr errors
    }

    # supply energy of the block per decision, and its idle current
    set charge 0.0
    foreach value $charges {
        set charge [expr {$charge + $value}]
    }
    set energy [expr {-1e15 * $supply * $charge / [llength $charges]}]

    set figures [list decision_errors [expr {$errors + $misses}] window_misses $misses \
        worst_margin_mv $worst_margin gain_h $gain_h gain_v $gain_v gain $gain threshold_v $threshold \
        v0_h_mv [expr {1000.0 * (($gh0 + $gh1) / 2.0 - $mid1)}] \
        v0_v_mv [expr {1000.0 * (($gv0 + $gv1) / 2.0 - $mid1)}] \
        fire_ns $fire decided_ns $decided delay_rise_ns $delay_rise delay_fall_ns $delay_fall \
        track_dip_mv [expr {1000.0 * [dict get $swings track]}] \
        track_error_mv [expr {1000.0 * $track_error}] \
        grad_high_v $high_level grad_low_v $low_level \
        settle_high_mv [expr {1000.0 * $settle_high}] settle_low_mv [expr {1000.0 * $settle_low}] \
        kick_mv [expr {1000.0 * [dict get $swings kick]}] \
        release_kick_mv [expr {1000.0 * [dict get $swings release]}] \
        energy_fj $energy leakage_na [expr {-1e9 * [dict get $raws idle_current]}]]

    # headroom nodes of the core, as the bench read them
    foreach key [lsort -dictionary [dict keys $headroom]] {
        if {![regexp {^(\w+)_(\d+)$} $key -> name frame]} {
            error "headroom measure $key names no frame"
        }
        lappend figures frame${frame}_$name [dict get $headroom $key]
    }
    return $figures
}

# a figure as the post prints it
proc benches_post::format_figure {name value} {
    if {[string is integer -strict $value]} {
        return "$name = $value"
    }
    return [format "%s = %.6g" $name $value]
}

# the figure lines of BENCH from the run in FOLDER
proc benches_post::report {bench folder} {
    set text [measure::run_log $folder]
    switch -- $bench {
        hold - receptor_loop - hold_loop - saliency {
            set figures [$bench $text]
        }
        step {
            set figures [step $text [measure::read_table [file join $folder step.txt] 2]]
        }
        default {
            error "no post for bench '$bench'"
        }
    }
    set lines {}
    foreach {name value} $figures {
        lappend lines [format_figure $name $value]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set bench [lindex $::argv 0]
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/benches_post.tcl BENCH"
        exit 1
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "${bench}_post: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {benches_post::report $bench $::env(SIGNOFF_DIR)} output]} {
        puts stderr "${bench}_post: $output"
        exit 1
    }
    puts $output
}
