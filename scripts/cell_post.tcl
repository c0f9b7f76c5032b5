#!/usr/bin/env tclsh
# figures of the cell benches (offset, trim, power) from their logs

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval cell_post {}

# small-signal gain of one axis from a base frame and a frame with a small PR step
proc cell_post::gain {base stepped axis} {
    lassign [dict get {h {right left} v {up down}} $axis] plus minus
    set grad grad_$axis
    set moved [expr {([dict get $stepped $plus] - [dict get $stepped $minus])
                     - ([dict get $base $plus] - [dict get $base $minus])}]
    if {abs($moved) < 1e-4} {
        error "the PR difference of axis $axis moved by [format %.3g [expr {1e3 * $moved}]] mV, too little for a gain"
    }
    set gain [expr {([dict get $stepped $grad] - [dict get $base $grad]) / $moved}]
    if {$gain <= 0} {
        error "gain of axis $axis is [format %.4g $gain], not positive"
    }
    return $gain
}

# frames in the order of their indexes, checked against the count that the log expects
proc cell_post::frames {text names} {
    set records [measure::records $text frame [concat strobe $names]]
    measure::check_count $text frames [llength $records]
    set records [lsort -command {apply {{a b} {expr {[dict get $a index] - [dict get $b index]}}}} $records]
    set previous -1.0
    foreach record $records {
        if {[dict get $record strobe] <= $previous} {
            error "strobe of frame [dict get $record index] does not follow the one before"
        }
        set previous [dict get $record strobe]
    }
    return $records
}

# offset before trim: frame 1 uniform, frame 2 with the small step
proc cell_post::offset {text} {
    set names {grad_h grad_v vmid right left up down}
    lassign [frames $text $names] uniform stepped
    set gain_h [gain $uniform $stepped h]
    set gain_v [gain $uniform $stepped v]
    set mid [dict get $uniform vmid]
    return [dict create \
        gain_h $gain_h gain_v $gain_v \
        horizontal_mv [expr {1e3 * ([dict get $uniform grad_h] - $mid) / $gain_h}] \
        vertical_mv [expr {1e3 * ([dict get $uniform grad_v] - $mid) / $gain_v}] \
        receptor_h_mv [expr {1e3 * ([dict get $uniform right] - [dict get $uniform left])}] \
        receptor_v_mv [expr {1e3 * ([dict get $uniform up] - [dict get $uniform down])}]]
}

# trim code that cancels an offset, from the uniform frame and the frame at +8,
# as the deck chooses it: clamped to +/-15, then rounded half up
proc cell_post::trim_code {offset_grad plus_eight_grad vmid} {
    set moved [expr {$plus_eight_grad - $offset_grad}]
    if {$moved == 0} {
        error "code +8 did not move the held gradient"
    }
    set code [expr {-8.0 * ($offset_grad - $vmid) / $moved}]
    set code [expr {max(-15.0, min(15.0, $code))}]
    return [expr {int(floor($code + 0.5))}]
}

# offset after trim: frame 1 uniform, frame 2 at +8, frame 3 at the chosen
# code, frame 4 that code with the small step
proc cell_post::trim {text} {
    set names {grad_h grad_v vmid right left up down}
    lassign [frames $text $names] uniform plus_eight trimmed stepped
    set codes [measure::records $text code {h v}]
    if {[llength $codes] != 1} {
        error "expected one code record, found [llength $codes]"
    }
    set codes [lindex $codes 0]
    set figures [dict create]
    foreach axis {h v} {
        set gain [gain $trimmed $stepped $axis]
        set mid [dict get $uniform vmid]
        set offset [dict get $uniform grad_$axis]
        set plus [dict get $plus_eight grad_$axis]
        set code [trim_code $offset $plus $mid]
        if {$code != [dict get $codes $axis]} {
            error "the deck chose code [dict get $codes $axis] on axis $axis, the frames give $code"
        }
        dict set figures gain_$axis $gain
        dict set figures untrimmed_${axis}_mv [expr {1e3 * ($offset - $mid) / $gain}]
        dict set figures step_${axis}_mv [expr {1e3 * ($plus - $offset) / $gain / 8.0}]
        dict set figures code_$axis $code
        dict set figures trimmed_$axis [expr {1e3 * ([dict get $trimmed grad_$axis] - [dict get $trimmed vmid]) / $gain}]
    }
    return [dict create \
        gain_h [dict get $figures gain_h] gain_v [dict get $figures gain_v] \
        untrimmed_h_mv [dict get $figures untrimmed_h_mv] untrimmed_v_mv [dict get $figures untrimmed_v_mv] \
        step_h_mv [dict get $figures step_h_mv] step_v_mv [dict get $figures step_v_mv] \
        code_h [dict get $figures code_h] code_v [dict get $figures code_v] \
        horizontal_mv [dict get $figures trimmed_h] vertical_mv [dict get $figures trimmed_v]]
}

# mean supply current over 1 kHz frames: one frame's charge in its window and the
# idle current for the rest of the period, plus the cell's own reference current
# A source's current is negative while it delivers, as ngspice gives it.
proc cell_post::power {text} {
    set raw [measure::raw $text {frame_charge idle_current reference_current window_start window_end measured_strobe period}]
    dict with raw {}
    set window [expr {$window_end - $window_start}]
    if {$window <= 0 || $window >= $period} {
        error "frame window of [format %.3g $window] s does not fit a period of $period s"
    }
    if {$measured_strobe < $window_start || $measured_strobe > $window_end} {
        error "the strobe of the measured frame falls outside its window"
    }
    set mean [expr {($frame_charge + $idle_current * ($period - $window)) / $period}]
    set vdd_ua [expr {-1e6 * $mean}]
    set reference_ua [expr {1e6 * $reference_current}]
    if {$vdd_ua <= 0 || $reference_ua <= 0} {
        error "supply current [format %.4g $vdd_ua] uA and reference [format %.4g $reference_ua] uA must both flow into the cell"
    }
    return [dict create \
        frame_nc [expr {-1e9 * $frame_charge}] idle_ua [expr {-1e6 * $idle_current}] \
        vdd_ua $vdd_ua reference_ua $reference_ua supply_ua [expr {$vdd_ua + $reference_ua}]]
}

proc cell_post::main {bench} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set text [measure::run_log $::env(SIGNOFF_DIR)]
    if {[lsearch -exact {offset trim power} $bench] < 0} {
        error "unknown bench '$bench'"
    }
    dict for {name value} [$bench $text] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cell_post::main [lindex $argv 0]} message]} {
        puts stderr "cell_post: $message"
        exit 1
    }
}
