package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

set scratch [makeDirectory measure_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# read_table
test read-table-known "two columns read back as numbers" -body {
    set path [write_file table.txt " 0.000000e+00  1.100000e+00\n 1.000000e-06  1.250000e+00\n"]
    measure::read_table $path 2
} -result {{0.000000e+00 1.100000e+00} {1.000000e-06 1.250000e+00}}

test read-table-missing "a missing table fails" -body {
    measure::read_table [file join $scratch none.txt] 2
} -returnCodes error -match glob -result {missing table*}

test read-table-garbled "a word in a number column fails" -body {
    measure::read_table [write_file garbled.txt "0 1.1\n1e-6 nan-ish\n"] 2
} -returnCodes error -match glob -result {*not a number}

test read-table-short "a short row fails" -body {
    measure::read_table [write_file short.txt "0 1.1\n1e-6\n"] 2
} -returnCodes error -match glob -result {*expected 2 columns*}

test read-table-empty "an empty table fails" -body {
    measure::read_table [write_file empty.txt "\n"] 2
} -returnCodes error -match glob -result {empty table*}

# frame records
# read_frames
test read-frames-known "records are read with their fine flag" -body {
    measure::read_frames "noise\nframe 0 expected 1 sal 1.79 fine 1\nframe 1 expected 0 sal 2.1e-3 fine 0\n"
} -result {{0 1 1.79 1} {1 0 2.1e-3 0}}

test read-frames-garbled "a broken record fails" -body {
    measure::read_frames "frame 0 expected 1 sal\n"
} -returnCodes error -match glob -result {garbled frame record*}

test read-frames-no-fine "a record without its fine flag fails" -body {
    measure::read_frames "frame 0 expected 1 sal 1.79\n"
} -returnCodes error -match glob -result {garbled frame record*}

test read-frames-nan "a level that is no number fails" -body {
    measure::read_frames "frame 0 expected 1 sal nan fine 1\n"
} -returnCodes error -match glob -result {garbled frame record*}

test read-frames-none "no record fails" -body {
    measure::read_frames "ngspice done\n"
} -returnCodes error -result {no frame record}

# decision_errors
test decisions-right "correct bits give no error" -body {
    measure::decision_errors {{0 1 1.75 1} {1 0 0.02 1} {2 0 0.10 1}} 1.8
} -result 0

test decisions-swapped "a bit of the wrong sense counts" -body {
    measure::decision_errors {{0 1 0.02 1} {1 0 1.75 1} {2 0 0.01 1}} 1.8
} -result 2

test decisions-half-supply "the threshold is half the supply" -body {
    measure::decision_errors {{0 1 0.95 1} {1 0 0.85 1}} 1.8
} -result 0

test decisions-coarse "a right bit decided without fine steps still counts" -body {
    measure::decision_errors {{0 1 1.75 0} {1 0 0.02 1}} 1.8
} -result 1

test decisions-twice "a frame recorded twice fails" -body {
    measure::decision_errors {{0 1 1.7 1} {0 1 1.7 1}} 1.8
} -returnCodes error -match glob -result {frame 0 recorded twice}

# value_at
test value-at-known "interpolates between samples and hits them exactly" -body {
    list [measure::value_at {0 1 3} {1.0 2.0 0.0} 0.5] [measure::value_at {0 1 3} {1.0 2.0 0.0} 2] \
        [measure::value_at {0 1 3} {1.0 2.0 0.0} 3]
} -result {1.5 1.0 0.0}

test value-at-outside "a time outside the trace fails" -body {
    measure::value_at {0 1 3} {1.0 2.0 0.0} 3.5
} -returnCodes error -match glob -result {time 3.5 lies outside*}

test value-at-falling "times that do not rise fail" -body {
    measure::value_at {0 1 1} {1.0 2.0 0.0} 1
} -returnCodes error -match glob -result {times do not rise*}

# ripple_shift
# A frame of 4 us every 10 us: every frame carries the same 50 mV kick 1 us after
# its hold edge, and the rippled frames add a 1 MHz sine of 5.4 mV (H) or 10.8 mV
# (V) peak, sampled every 62.5 ns. Through a gain of 5.4 that is 1 mV and 2 mV.
proc ripple_case {amplitude_h amplitude_v} {
    set pi [expr {acos(-1)}]
    set rows {}
    for {set step 0} {$step <= 480} {incr step} {
        set time [expr {$step * 62.5e-9}]
        set offset [expr {$step % 160}]
        set kick [expr {$offset >= 16 && $offset < 20 ? 0.05 : 0.0}]
        set rippled [expr {$step >= 160}]
        set sine [expr {$rippled * sin(2 * $pi * 1e6 * $time)}]
        lappend rows [list $time [expr {1.1 + $kick + $amplitude_h * $sine}] \
            [expr {1.0 + $kick - $amplitude_v * $sine}]]
    }
    return $rows
}
set log "gain = 5.4\nquiet h 0 4e-6\nquiet v 0 4e-6\nhold h 10e-6 14e-6\nhold v 10e-6 14e-6\nhold h 20e-6 24e-6\nhold v 20e-6 24e-6\n"

test ripple-known "5.4 mV at GRAD through a gain of 5.4 is 1 mV, 10.8 mV is 2 mV" -body {
    lmap value [measure::ripple_shift $log [ripple_case 0.0054 0.0108]] {format %.2f $value}
} -result {1.00 2.00 5.40}

test ripple-axes-swapped "the worst axis is found whichever it is" -body {
    lmap value [measure::ripple_shift $log [ripple_case 0.0108 0.0054]] {format %.2f $value}
} -result {2.00 1.00 5.40}

test ripple-common-kick "a kick that every frame has alike is not a shift" -body {
    lmap value [lrange [measure::ripple_shift $log [ripple_case 0 0]] 0 1] {format %.3f $value}
} -result {0.000 0.000}

test ripple-worst-frame "the worst frame counts, first or last" -body {
    set rows [ripple_case 0 0]
    set early [lmap row $rows {lassign $row t h v; list $t [expr {$t > 11e-6 && $t < 11.5e-6 ? $h + 0.0108 : $h}] $v}]
    set late [lmap row $rows {lassign $row t h v; list $t [expr {$t > 21e-6 && $t < 21.5e-6 ? $h - 0.0108 : $h}] $v}]
    list [format %.2f [lindex [measure::ripple_shift $log $early] 0]] \
        [format %.2f [lindex [measure::ripple_shift $log $late] 0]]
} -result {2.00 2.00}

test ripple-outside-window "a shift outside every hold window is not counted" -body {
    set rows [lmap row [ripple_case 0 0] {lassign $row t h v; list $t [expr {$t > 15e-6 && $t < 19e-6 ? $h + 0.1 : $h}] $v}]
    format %.3f [lindex [measure::ripple_shift $log $rows] 0]
} -result 0.000

test ripple-long-window "a hold window longer than the quiet one fails" -body {
    measure::ripple_shift "gain = 5.4\nquiet h 0 2e-6\nquiet v 0 4e-6\nhold h 10e-6 14e-6\nhold v 10e-6 14e-6\n" [ripple_case 0 0]
} -returnCodes error -match glob -result {hold h window * is longer than the quiet window}

test ripple-no-gain "a log without the gain fails" -body {
    measure::ripple_shift "quiet h 0 1e-6\nquiet v 0 1e-6\nhold h 0 1e-6\nhold v 0 1e-6\n" [ripple_case 0 0]
} -returnCodes error -result {no positive gain in the log}

test ripple-garbled-window "a broken window line fails" -body {
    measure::ripple_shift "gain = 5.4\nhold h 0.5e-6\n" [ripple_case 0 0]
} -returnCodes error -match glob -result {garbled window*}

test ripple-no-quiet "a log without a quiet window fails" -body {
    measure::ripple_shift "gain = 5.4\nhold h 10e-6 14e-6\nhold v 10e-6 14e-6\n" [ripple_case 0 0]
} -returnCodes error -result {expected one quiet h window in the log}

test ripple-empty-window "a hold window with no sample fails" -body {
    measure::ripple_shift "gain = 5.4\nquiet h 0 4e-6\nquiet v 0 4e-6\nhold h 10.01e-6 10.02e-6\nhold v 10e-6 14e-6\n" [ripple_case 0 0]
} -returnCodes error -match glob -result {no sample in window*}

test ripple-short-row "a row without both gradients fails" -body {
    measure::ripple_shift $log {{0 1.1} {1e-6 1.1}}
} -returnCodes error -result {expected time and two gradients in each row}

# bench_figures
test bench-figures-known "reads the figures of its own bench only" -body {
    dict get [measure::bench_figures "frame.decision_errors = 2\nripple.gain = 4.7\nframe.gain = 4.76\nframe 3 expected 1 sal 1.7\n" frame]
} -result {decision_errors 2 gain 4.76}

test bench-figures-none "a log with no figure of the bench fails" -body {
    measure::bench_figures "ripple.gain = 4.7\n" frame
} -returnCodes error -result {no figure of bench frame}

test bench-figures-garbled "a figure that is no number fails" -body {
    measure::bench_figures "frame.gain = nan\n" frame
} -returnCodes error -match glob -result {garbled figure*}

test ripple-given-gain "a gain given by the post is used in place of the log's" -body {
    set bare [string map {"gain = 5.4\n" ""} $log]
    lmap value [measure::ripple_shift $bare [ripple_case 0.0054 0.0108] 2.7] {format %.2f $value}
} -result {2.00 4.00 2.70}

test ripple-two-gains "a gain given while the log has one too fails" -body {
    measure::ripple_shift $log [ripple_case 0 0] 5.4
} -returnCodes error -result {a gain is given and the log has one too}

# sample phases
proc phase_log {phases {count 8}} {
    set lines [list "expect windows $count"]
    foreach phase $phases {
        lappend lines "sample phase $phase"
    }
    return [join $lines \n]
}

test phases-known "eight phases 45 degrees apart pass, in any order" -body {
    llength [measure::sample_phases [phase_log {218.25 38.25 83.25 128.25 173.25 263.25 308.25 353.25}] 0.5]
} -result 8

test phases-uneven "a phase 2 degrees off its place fails" -body {
    measure::sample_phases [phase_log {38.25 85.25 128.25 173.25 218.25 263.25 308.25 353.25}] 0.5
} -returnCodes error -match glob -result {sample phases 38.25 and 85.25 degrees are not 45.00 degrees apart}

test phases-short "a log with seven of its eight phases fails" -body {
    measure::sample_phases [phase_log {38.25 83.25 128.25 173.25 218.25 263.25 308.25}] 0.5
} -returnCodes error -result {7 windows in the log, expected 8}

test phases-garbled "a phase that is no number fails" -body {
    measure::sample_phases [phase_log {38.25 x}] 0.5
} -returnCodes error -match glob -result {garbled sample phase*}

test phases-out-of-range "a phase of a full turn or more fails" -body {
    measure::sample_phases [phase_log {360.0}] 0.5
} -returnCodes error -match glob -result {garbled sample phase*}

# run logs
test run-log-known "the log of a run folder is read whole" -body {
    set folder [makeDirectory log_folder]
    makeFile "frame 0 expected 0 sal 0.1 fine 1" run.log $folder
    string trim [measure::run_log $folder]
} -result {frame 0 expected 0 sal 0.1 fine 1}

test run-log-missing "a run folder without its log fails" -body {
    measure::run_log [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {missing */run.log}

# statistics
test statistics-known "mean, sample sigma, least and largest" -body {
    lmap value [measure::statistics {2 4 4 4 5 5 7 9}] {format %.4f $value}
} -result {5.0000 2.1381 2.0000 9.0000}

test statistics-order "the extremes are found in either order" -body {
    list [lrange [measure::statistics {9 1 5}] 2 3] [lrange [measure::statistics {1 9 5}] 2 3]
} -result {{1 9} {1 9}}

test statistics-one "one value has no sigma" -body {
    measure::statistics {3}
} -returnCodes error -result {need at least two values}

test statistics-garbled "a value that is no number fails" -body {
    measure::statistics {1 x 3}
} -returnCodes error -result {'x' is not a number}

# raw measures and expected counts
test raw-known "raw measures are read by name" -body {
    measure::raw "ngspice\nraw droop 5.13e-4\nraw level -0.8\n" {droop level}
} -result {droop 5.13e-4 level -0.8}

test raw-missing "a raw measure that the post needs and the log lacks fails" -body {
    measure::raw "raw droop 5.13e-4\n" {droop level}
} -returnCodes error -result {missing raw measure level}

test raw-garbled "a raw measure that is no number fails" -body {
    measure::raw "raw droop nan\n" {droop}
} -returnCodes error -match glob -result {garbled raw measure*}

test raw-twice "a raw measure printed twice fails" -body {
    measure::raw "raw droop 1\nraw droop 2\n" {droop}
} -returnCodes error -result {raw measure droop printed twice}

test count-known "a full log passes its count" -body {
    measure::check_count "expect frames 10\n" frames 10
} -result 10

test count-short "a log cut short of its records fails" -body {
    measure::check_count "expect frames 10\n" frames 1
} -returnCodes error -result {1 frames in the log, expected 10}

test count-missing "a log without its count fails" -body {
    measure::check_count "frame 0 expected 1 sal 1.79 fine 1\n" frames 1
} -returnCodes error -result {the log gives no expected count of frames}

test count-garbled "a garbled count fails" -body {
    measure::check_count "expect frames ten\n" frames 10
} -returnCodes error -match glob -result {garbled count*}

cleanupTests
