package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cell_post.tcl]

# a frame record with the PR differences set by two numbers
proc frame_line {index strobe grad_h grad_v vmid difference_h difference_v} {
    set right [expr {0.88 + $difference_h / 2.0}]
    set left [expr {0.88 - $difference_h / 2.0}]
    set up [expr {0.88 + $difference_v / 2.0}]
    set down [expr {0.88 - $difference_v / 2.0}]
    return "frame $index strobe $strobe grad_h $grad_h grad_v $grad_v vmid $vmid right $right left $left up $up down $down"
}

proc figure {figures name} {
    format %.4f [dict get $figures $name]
}

# An offset of +2 mV on H and -1.5 mV on V, with gains 4 and 5 measured from a
# 4 mV step on both axes.
set offset_log [join [list "expect frames 2" \
    [frame_line 1 44e-6 [expr {1.1 + 0.008}] [expr {1.1 - 0.0075}] 1.1 0 0] \
    [frame_line 2 69e-6 [expr {1.1 + 0.008 + 0.016}] [expr {1.1 - 0.0075 + 0.020}] 1.1 0.004 0.004]] \n]

test offset-known "offset referred through the gain of its own run, each sign kept" -body {
    set figures [cell_post::offset $offset_log]
    list [figure $figures gain_h] [figure $figures gain_v] [figure $figures horizontal_mv] [figure $figures vertical_mv]
} -result {4.0000 5.0000 2.0000 -1.5000}

test offset-receptor "the PR differences of the uniform frame are printed in mV" -body {
    set log [join [list "expect frames 2" [frame_line 1 44e-6 1.1 1.1 1.1 0.0012 -0.0007] \
        [frame_line 2 69e-6 1.116 1.116 1.1 0.0052 0.0033]] \n]
    set figures [cell_post::offset $log]
    list [figure $figures receptor_h_mv] [figure $figures receptor_v_mv]
} -result {1.2000 -0.7000}

test offset-frames-in-any-order "frames are taken by index, whatever their order in the log" -body {
    set lines [split $offset_log \n]
    set log [join [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1]] \n]
    figure [cell_post::offset $log] horizontal_mv
} -result 2.0000

test offset-short "a log cut after the first frame fails" -body {
    cell_post::offset [join [lrange [split $offset_log \n] 0 1] \n]
} -returnCodes error -result {1 frames in the log, expected 2}

test offset-no-count "a log without its expected count fails" -body {
    cell_post::offset [join [lrange [split $offset_log \n] 1 2] \n]
} -returnCodes error -result {the log gives no expected count of frames}

test offset-garbled "a value that is no number fails" -body {
    cell_post::offset [string map {"vmid 1.1 " "vmid nan "} $offset_log]
} -returnCodes error -match glob -result {garbled frame record*}

test offset-missing-field "a frame without its PR reading fails" -body {
    cell_post::offset [regsub { down \S+} $offset_log {}]
} -returnCodes error -match glob -result {frame 1 has no down}

test offset-no-step "a gain frame whose PR difference did not move fails" -body {
    set log [join [list "expect frames 2" [frame_line 1 44e-6 1.1 1.1 1.1 0 0] [frame_line 2 69e-6 1.11 1.11 1.1 0 0]] \n]
    cell_post::offset $log
} -returnCodes error -match glob -result {the PR difference of axis h moved by*}

test offset-negative-gain "a held gradient that moves against its PR difference fails" -body {
    set log [join [list "expect frames 2" [frame_line 1 44e-6 1.1 1.1 1.1 0 0] \
        [frame_line 2 69e-6 1.084 1.116 1.1 0.004 0.004]] \n]
    cell_post::offset $log
} -returnCodes error -match glob -result {gain of axis h is -4, not positive}

test offset-strobes-out-of-order "a frame whose strobe comes before the frame before fails" -body {
    cell_post::offset [string map {"strobe 69e-6" "strobe 40e-6"} $offset_log]
} -returnCodes error -result {strobe of frame 2 does not follow the one before}

# trim
test trim-code-known "code that cancels +2 mV with 1 mV steps is -2" -body {
    cell_post::trim_code 1.108 1.140 1.1
} -result -2

test trim-code-sign "a negative offset takes a positive code" -body {
    cell_post::trim_code 1.092 1.124 1.1
} -result 2

test trim-code-clamp "codes stop at plus and minus 15, either side" -body {
    list [cell_post::trim_code 1.2 1.232 1.1] [cell_post::trim_code 1.0 1.032 1.1]
} -result {-15 15}

test trim-code-half "a code half-way between two rounds up, as the deck does" -body {
    # binary fractions, so that the half is exact
    list [cell_post::trim_code 1.078125 1.328125 1.0] [cell_post::trim_code 0.921875 1.171875 1.0]
} -result {-2 3}

test trim-code-no-step "a trim that does not move the held gradient fails" -body {
    cell_post::trim_code 1.108 1.108 1.1
} -returnCodes error -result {code +8 did not move the held gradient}

# Offset +2 mV (H) and -1 mV (V) at gain 4; 1 mV steps; 0.1 mV and -0.2 mV left after trim.
set trim_log [join [list "expect frames 4" "code 1 h -2 v 1" \
    [frame_line 1 44e-6 1.108 1.096 1.1 0 0] \
    [frame_line 2 69e-6 1.140 1.128 1.1 0 0] \
    [frame_line 3 94e-6 1.1004 1.0992 1.1 0 0] \
    [frame_line 4 119e-6 1.1164 1.1152 1.1 0.004 0.004]] \n]

test trim-known "offset before and after trim, step and code from the frames" -body {
    set figures [cell_post::trim $trim_log]
    list [figure $figures untrimmed_h_mv] [figure $figures untrimmed_v_mv] [figure $figures step_h_mv] \
        [figure $figures code_h] [figure $figures code_v] [figure $figures horizontal_mv] [figure $figures vertical_mv]
} -result {2.0000 -1.0000 1.0000 -2.0000 1.0000 0.1000 -0.2000}

test trim-code-mismatch "a code in the log that the frames do not give fails" -body {
    cell_post::trim [string map {"code 1 h -2" "code 1 h 2"} $trim_log]
} -returnCodes error -result {the deck chose code 2 on axis h, the frames give -2}

test trim-no-code "a log without the chosen code fails" -body {
    cell_post::trim [string map {"code 1 h -2 v 1" ""} $trim_log]
} -returnCodes error -result {expected one code record, found 0}

test trim-short "a log cut before the gain frame fails" -body {
    cell_post::trim [join [lrange [split $trim_log \n] 0 4] \n]
} -returnCodes error -result {3 frames in the log, expected 4}

# power
proc power_log {charge idle reference strobe} {
    return "raw frame_charge $charge\nraw idle_current $idle\nraw reference_current $reference\nraw window_start 26e-6\nraw window_end 56e-6\nraw measured_strobe $strobe\nraw period 1e-3\n"
}

test power-known "one frame's charge, the idle current and the reference add up" -body {
    # 0.6 nC in 30 us and 1.0 uA idle: (0.6n + 1.0u * 970u) / 1m = 1.57 uA, plus 0.1 uA
    set figures [cell_post::power [power_log -0.6e-9 -1.0e-6 1e-7 44e-6]]
    list [figure $figures vdd_ua] [figure $figures reference_ua] [figure $figures supply_ua] [figure $figures frame_nc]
} -result {1.5700 0.1000 1.6700 0.6000}

test power-sign "a supply current of the wrong sign fails" -body {
    cell_post::power [power_log 0.6e-9 1.0e-6 1e-7 44e-6]
} -returnCodes error -match glob -result {supply current -1.57 uA*}

test power-strobe-outside "a window that misses the measured frame fails" -body {
    cell_post::power [power_log -0.6e-9 -1.0e-6 1e-7 70e-6]
} -returnCodes error -result {the strobe of the measured frame falls outside its window}

test power-missing "a log without the idle current fails" -body {
    cell_post::power [regsub {raw idle_current \S+\n} [power_log -0.6e-9 -1.0e-6 1e-7 44e-6] {}]
} -returnCodes error -result {missing raw measure idle_current}

test power-garbled "a charge that is no number fails" -body {
    cell_post::power [power_log garbled -1.0e-6 1e-7 44e-6]
} -returnCodes error -match glob -result {garbled raw measure*}

test main-unknown "an unknown bench is refused" -body {
    set ::env(SIGNOFF_DIR) [makeDirectory post_folder]
    makeFile "" run.log [file join [temporaryDirectory] post_folder]
    cell_post::main nosuch
} -returnCodes error -result {unknown bench 'nosuch'}

test main-missing-log "a run folder without its log fails" -body {
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] empty_folder]
    cell_post::main offset
} -returnCodes error -match glob -result {missing */run.log}

cleanupTests
