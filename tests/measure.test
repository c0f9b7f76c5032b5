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
test read-frames-known "records parse in order" -body {
    measure::read_frames "noise\nframe 0 expected 1 sal 1.79\nframe 1 expected 0 sal 2.1e-3\n"
} -result {{0 1 1.79} {1 0 2.1e-3}}

test read-frames-garbled "a broken record fails" -body {
    measure::read_frames "frame 0 expected 1 sal\n"
} -returnCodes error -match glob -result {garbled frame record*}

test read-frames-none "no record fails" -body {
    measure::read_frames "ngspice done\n"
} -returnCodes error -result {no frame record}

# decision_errors
test decisions-right "correct bits give no error" -body {
    measure::decision_errors {{0 1 1.75} {1 0 0.02} {2 0 0.10}} 1.8
} -result 0

test decisions-swapped "a bit of the wrong sense counts" -body {
    measure::decision_errors {{0 1 0.02} {1 0 1.75} {2 0 0.01}} 1.8
} -result 2

test decisions-half-supply "the threshold is half the supply" -body {
    # 0.95 V is high at 1.8 V; a threshold at the full supply would call it low
    measure::decision_errors {{0 1 0.95} {1 0 0.85}} 1.8
} -result 0

test decisions-twice "a frame recorded twice fails" -body {
    measure::decision_errors {{0 1 1.7} {0 1 1.7}} 1.8
} -returnCodes error -match glob -result {frame 0 recorded twice}

# worst_deviation
set times {0 1 2 3 4 5 6 7}
set first {0.000 0.003 -0.001 0.500 0.000 0.002 -0.004 0.900}
set second {0 0 0 0 0 0 0 0}

test deviation-known "the largest difference inside the windows" -body {
    measure::worst_deviation $times $first $second {{0 2} {4 6}}
} -result 0.004

test deviation-order "swapping the traces gives the same answer" -body {
    measure::worst_deviation $times $second $first {{0 2} {4 6}}
} -result 0.004

test deviation-window-order "the worst window may come first or last" -body {
    list [measure::worst_deviation $times $first $second {{4 6} {0 2}}] \
        [measure::worst_deviation $times $first $second {{0 1}}] \
        [measure::worst_deviation $times $first $second {{5 6} {1 2}}]
} -result {0.004 0.003 0.004}

test deviation-empty-window "a window with no sample fails" -body {
    measure::worst_deviation $times $first $second {{2.2 2.8}}
} -returnCodes error -match glob -result {no sample in window*}

test deviation-lengths "traces of unequal length fail" -body {
    measure::worst_deviation $times $first {0 0} {{0 2}}
} -returnCodes error -result {traces differ in length}

# ripple_shift
set table {{0 1.1 1.1} {1e-6 1.1 1.1} {2e-6 1.1054 1.0973} {3e-6 1.09 1.1} {4e-6 1.2 1.2}}
set log "gain = 5.4\nquiet h 0 1.5e-6\nquiet v 0 1.5e-6\nhold h 1.5e-6 3.5e-6\nhold v 1.5e-6 3.5e-6\n"

test ripple-known "5.4 mV at GRAD through a gain of 5.4 is 1 mV, 10.8 mV is 2 mV" -body {
    lmap value [measure::ripple_shift $log $table] {format %.4f $value}
} -result {1.8519 0.5000 5.4000}

test ripple-axes-swapped "the worst axis is found whichever it is" -body {
    set swapped [lmap row $table {lassign $row t h v; list $t $v $h}]
    lmap value [measure::ripple_shift $log $swapped] {format %.4f $value}
} -result {0.5000 1.8519 5.4000}

test ripple-reference "the reference is the mean over the quiet window" -body {
    set offset {{0 1.0 1.0} {1e-6 1.2 1.2} {2e-6 1.1054 1.1} {3e-6 1.1 1.1}}
    format %.4f [lindex [measure::ripple_shift "gain = 5.4\nquiet h 0 1e-6\nquiet v 0 1e-6\nhold h 2e-6 3e-6\nhold v 2e-6 3e-6\n" $offset] 0]
} -result 1.0000

test ripple-outside-window "a shift outside every hold window is not counted" -body {
    format %.4f [lindex [measure::ripple_shift "gain = 5.4\nquiet h 0 1.5e-6\nquiet v 0 1.5e-6\nhold h 1.5e-6 2.5e-6\nhold v 1.5e-6 2.5e-6\n" $table] 0]
} -result 1.0000

test ripple-no-gain "a log without the gain fails" -body {
    measure::ripple_shift "quiet h 0 1e-6\nquiet v 0 1e-6\nhold h 0 1e-6\nhold v 0 1e-6\n" $table
} -returnCodes error -result {no positive gain in the log}

test ripple-garbled-window "a broken window line fails" -body {
    measure::ripple_shift "gain = 5.4\nhold h 0.5e-6\n" $table
} -returnCodes error -match glob -result {garbled window*}

test ripple-no-quiet "a log without a quiet window fails" -body {
    measure::ripple_shift "gain = 5.4\nhold h 0 2e-6\nhold v 0 2e-6\n" $table
} -returnCodes error -result {no quiet h window in the log}

test ripple-short-row "a row without both gradients fails" -body {
    measure::ripple_shift $log {{0 1.1} {1e-6 1.1}}
} -returnCodes error -result {expected time and two gradients in each row}

cleanupTests
