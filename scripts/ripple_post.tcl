#!/usr/bin/env tclsh
# worst held-gradient shift under ripple against the quiet frame, referred through the gain

source [file join [file dirname [file normalize [info script]]] cell_post.tcl]

proc fail {message} {
    puts stderr "ripple_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
if {[catch {measure::run_log $folder} text]} {
    fail $text
}

# The hold windows of every rippled frame must be there, at phases 45 degrees
# apart, or the worst over the phase is not the worst.
if {[catch {
    lassign [cell_post::frames $text {grad_h grad_v vmid right left up down}] base stepped
    set gain_h [cell_post::gain $base $stepped h]
    set gain_v [cell_post::gain $base $stepped v]
    set gain [expr {($gain_h + $gain_v) / 2.0}]
    set phases [measure::sample_phases $text 0.5]
    foreach axis {h v} {
        set windows [llength [regexp -all -inline -line "^\\s*hold\\s+$axis\\s" $text]]
        measure::check_count $text windows $windows
    }
    set result [measure::ripple_shift $text [measure::read_table [file join $folder ripple.txt] 3] $gain]
} message]} {
    fail $message
}
lassign $result shift_h shift_v
puts [format "gain_h = %.5f" $gain_h]
puts [format "gain_v = %.5f" $gain_v]
puts [format "gain = %.5f" $gain]
puts [format "phases = %d" [llength $phases]]
puts [format "shift_h_mv = %.4f" $shift_h]
puts [format "shift_v_mv = %.4f" $shift_v]
puts [format "held_shift_mv = %.4f" [expr {max($shift_h, $shift_v)}]]
