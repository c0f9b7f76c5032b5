package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# runs a post script on a run folder that holds the given files
proc post {script files} {
    set folder [file join $::base run_[incr ::runs]]
    file mkdir $folder
    dict for {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $script] 2>@1} output]
    return [list $status $output]
}
set runs 0
set base [makeDirectory post_runs]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# frame
test frame-full "a whole frame log counts its wrong bits" -body {
    lassign [post frame_post.tcl [dict create run.log [case frame_run.log]]] status output
    list $status [regexp -inline -line {^decision_errors = .*$} $output] [regexp -inline -line {^frames = .*$} $output]
} -result {0 {{decision_errors = 0}} {{frames = 11}}}

test frame-wrong-bit "a salient bit on the wrong side is counted" -body {
    set log [string map {"frame 5 expected 1 sal 1.8" "frame 5 expected 1 sal 0.2"} [case frame_run.log]]
    lassign [post frame_post.tcl [dict create run.log $log]] status output
    list $status [regexp -inline -line {^decision_errors = .*$} $output]
} -result {0 {{decision_errors = 1}}}

test frame-short "a log with frame 0 alone fails instead of giving no error" -body {
    post frame_post.tcl [dict create run.log [case frame_short.log]]
} -match glob -result {1 {*1 frames in the log, expected 11*}}

test frame-missing "a run folder without its log fails" -body {
    post frame_post.tcl {}
} -match glob -result {1 {*missing*run.log*}}

# ripple: frames of 20 us whose hold windows see the same kick, and a 1 MHz sine
# of 2.7 mV on the rippled ones; the gain frames give 5.4 on both axes
proc ripple_files {phases {windows 8}} {
    set pi [expr {acos(-1)}]
    set lines [list "expect frames 2" \
        "frame 10 strobe 219e-6 grad_h 1.1 grad_v 1.1 vmid 1.1 right 0.88 left 0.88 up 0.88 down 0.88" \
        "frame 11 strobe 244e-6 grad_h 1.1216 grad_v 1.1216 vmid 1.1 right 0.884 left 0.88 up 0.884 down 0.88" \
        "expect windows $windows" "quiet h 2e-6 8e-6" "quiet v 2e-6 8e-6"]
    for {set frame 1} {$frame <= $windows} {incr frame} {
        set start [expr {$frame * 20e-6 + 2e-6}]
        lappend lines "hold h $start [expr {$start + 6e-6}]" "hold v $start [expr {$start + 6e-6}]"
    }
    foreach phase $phases {
        lappend lines "sample phase $phase"
    }
    set rows {}
    for {set step 0} {$step <= 3600} {incr step} {
        set time [expr {$step * 50e-9}]
        set inside [expr {fmod($time, 20e-6)}]
        set kick [expr {$inside > 3.01e-6 && $inside < 4.01e-6 ? 0.03 : 0.0}]
        set sine [expr {$time > 20e-6 ? 0.0027 * sin(2 * $pi * 1e6 * $time) : 0.0}]
        lappend rows "$time [expr {1.1 + $kick + $sine}] [expr {1.1 + $kick - 2 * $sine}]"
    }
    return [dict create run.log [join $lines \n] ripple.txt [join $rows \n]]
}
set even {38.25 83.25 128.25 173.25 218.25 263.25 308.25 353.25}

test ripple-full "shift referred through the gain of the run, worst axis last" -body {
    lassign [post ripple_post.tcl [ripple_files $even]] status output
    list $status [regexp -inline -line {^gain = .*$} $output] [regexp -inline -line {^shift_h_mv = .*$} $output] \
        [regexp -inline -line {^held_shift_mv = .*$} $output]
} -result {0 {{gain = 5.40000}} {{shift_h_mv = 0.5000}} {{held_shift_mv = 1.0000}}}

test ripple-short "a log with one rippled frame of eight fails" -body {
    set files [ripple_files [lrange $even 0 0]]
    post ripple_post.tcl $files
} -match glob -result {1 {*1 windows in the log, expected 8*}}

test ripple-uneven "phases that are not 45 degrees apart fail" -body {
    post ripple_post.tcl [ripple_files {38.25 83.25 128.25 173.25 218.25 263.25 308.25 340.0}]
} -match glob -result {1 {*not 45.00 degrees apart*}}

test ripple-no-gain-frames "a log without its gain frames fails" -body {
    set files [ripple_files $even]
    dict set files run.log [regsub -all -line {^frame .*$} [dict get $files run.log] {}]
    post ripple_post.tcl $files
} -match glob -result {1 {*0 frames in the log, expected 2*}}

test ripple-no-table "a run folder without the waveform table fails" -body {
    set files [ripple_files $even]
    dict unset files ripple.txt
    post ripple_post.tcl $files
} -match glob -result {1 {*missing table*}}

cleanupTests
