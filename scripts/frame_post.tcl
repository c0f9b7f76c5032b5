#!/usr/bin/env tclsh
# counts wrong salient bits in the frame bench's log

source [file join [file dirname [file normalize [info script]]] measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "frame_post: $name is not set"
        exit 1
    }
}
if {[catch {measure::run_log $env(SIGNOFF_DIR)} text]} {
    puts stderr "frame_post: $text"
    exit 1
}

if {[catch {
    set frames [measure::read_frames $text]
    measure::check_count $text frames [llength $frames]
    set errors [measure::decision_errors $frames $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "frame_post: $message"
    exit 1
}
foreach frame $frames {
    lassign $frame index expected level fine
    puts [format "frame %2d  expected %d  SAL %.3f V%s" $index $expected $level \
        [expr {$fine ? "" : "  decided outside its fine steps"}]]
}
puts "frames = [llength $frames]"
puts "decision_errors = $errors"
