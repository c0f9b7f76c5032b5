#!/usr/bin/env tclsh
# worst held-gradient shift under ripple against the quiet frame, referred through the gain

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "ripple_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set log [file join $folder run.log]
if {![file readable $log]} {
    fail "missing $log"
}
set handle [open $log]
set text [read $handle]
close $handle

if {[catch {
    set result [measure::ripple_shift $text [measure::read_table [file join $folder ripple.txt] 3]]
} message]} {
    fail $message
}
lassign $result shift_h shift_v gain
puts [format "shift_h_mv = %.4f" $shift_h]
puts [format "shift_v_mv = %.4f" $shift_v]
puts [format "held_shift_mv = %.4f" [expr {max($shift_h, $shift_v)}]]
