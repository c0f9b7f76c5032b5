package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench_cost.tcl]

set base [makeDirectory cost_runs]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# time records
test time-known "user and system seconds add up" -body {
    bench_cost::read_time [write_file [file join $base known.time] "cpu 61.5 3.5\n"]
} -result 65.0

test time-failed-run "a record of a run that failed fails" -body {
    bench_cost::read_time [write_file [file join $base failed.time] "Command exited with non-zero status 1\ncpu 12.0 1.0\n"]
} -returnCodes error -match glob -result {the timed run failed: Command exited*}

test time-garbled "a record without its numbers fails" -body {
    bench_cost::read_time [write_file [file join $base garbled.time] "cpu 61.5\n"]
} -returnCodes error -match glob -result {garbled time record*}

test time-missing "a missing record fails" -body {
    bench_cost::read_time [file join $base none.time]
} -returnCodes error -match glob -result {missing time record*}

# run folders
test runs-known "every run folder with a log counts, others do not" -body {
    set folder [file join $base offset]
    foreach sample {1 2 3} {
        write_file [file join $folder spec offset tt_1v80_27C_sample_$sample run.log] "done\n"
    }
    file mkdir [file join $folder spec offset tt_1v80_27C_sample_4]
    bench_cost::runs $folder offset
} -result {tt_1v80_27C_sample_1 tt_1v80_27C_sample_2 tt_1v80_27C_sample_3}

test runs-command "a command bench's folders count by their command log" -body {
    set folder [file join $base model]
    foreach corner {ss_1v62_0C tt_1v80_27C} {
        write_file [file join $folder spec model $corner command.log] "done\n"
    }
    llength [bench_cost::runs $folder model]
} -result 2

test runs-none "a bench that left no run fails" -body {
    bench_cost::runs [file join $base empty] frame
} -returnCodes error -match glob -result {no run of bench frame*}

# rows and table
test row-known "seconds a run and CPU minutes from the total" -body {
    lassign [bench_cost::row ripple 6 540.0] bench runs each minutes
    list $bench $runs [format %.1f $each] [format %.1f $minutes]
} -result {ripple 6 90.0 9.0}

test row-no-run "a row without runs fails" -body {
    bench_cost::row ripple 0 540.0
} -returnCodes error -result {bench ripple: 0 runs and 540.0 s}

test table-order "the costliest bench comes first whatever the order given" -body {
    set rows [list [bench_cost::row step 3 6.0] [bench_cost::row frame 10 2400.0]]
    set first [lindex [split [bench_cost::table $rows] \n] 1]
    set swapped [lindex [split [bench_cost::table [lreverse $rows]] \n] 1]
    list [lindex $first 0] [lindex $swapped 0]
} -result {frame frame}

test table-total "the total adds every bench" -body {
    lindex [split [bench_cost::table [list [bench_cost::row step 3 6.0] [bench_cost::row frame 10 2400.0]]] \n] end
} -match glob -result {total * 40.1}

cleanupTests
