package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benches_post.tcl]
set cases [file join $root tests cases]

set log "raw fall_s 2e-05\nraw late_s 0.0003\nraw stop_s 0.0004\n"

proc figures {text table} {
    set result {}
    foreach {name value} [benches_post::step $text $table] {
        lappend result $name [format %.2f $value]
    }
    return $result
}

# PR at START until 20 us, then an exponential of time constant TAU to FINAL,
# sampled every 0.1 us to 400 us
proc exponential {start final tau} {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-7}]
        if {$time <= 2e-5} {
            set value $start
        } else {
            set value [expr {$final + ($start - $final) * exp(-($time - 2e-5) / $tau)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

# linear segments through TIME VALUE corners, sampled every 0.1 us to 400 us
proc segments {corners} {
    set rows {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-7}]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend rows [list $time $value]
    }
    return $rows
}

test step-known "an exponential fall of 10 us settles within 10 % after 10 us ln 10" -body {
    figures $log [exponential 0.88 0.80 1e-5]
} -result {step_mv 80.00 drift_uv 0.00 settle_us 23.03}

test step-rise "a rise gives a negative step and the same settling" -body {
    set result [figures $log [exponential 0.80 0.88 1e-5]]
    list [dict get $result step_mv] [dict get $result settle_us]
} -result {-80.00 23.03}

test step-last-exit "settling ends at the last exit from the band, not the first entry" -body {
    # falls into the 8 mV band at 24.5 us, leaves it again from 50 to 51.6 us
    dict get [figures $log [segments {0 0.88 2e-5 0.88 2.5e-5 0.80 5e-5 0.80 5.1e-5 0.82 5.2e-5 0.80 4e-4 0.80}]] settle_us
} -result 31.60

test step-drift "PR still moving at the late reading shows as drift" -body {
    dict get [figures $log [segments {0 0.88 2e-5 0.88 2.5e-5 0.80 3e-4 0.80 4e-4 0.79999}]] drift_uv
} -result 10.00

test step-cut "a trace cut short of the end of the run fails" -body {
    benches_post::step $log [lrange [exponential 0.88 0.80 1e-5] 0 3000]
} -returnCodes error -result {the trace ends at 0.0003 s, not at the end of the run (0.0004 s)}

test step-still "a PR that does not move fails" -body {
    benches_post::step $log [exponential 0.80 0.80 1e-5]
} -returnCodes error -result {PR did not move}

test step-before-fall "a trace whose last sample outside the band comes before the fall fails" -body {
    benches_post::step $log {{0 0.80} {1e-5 0.90} {3e-5 0.80} {4e-4 0.80}}
} -returnCodes error -result {PR stayed inside the band from before the fall}

test step-missing-time "a log without the end of the run fails" -body {
    benches_post::step "raw fall_s 2e-05\nraw late_s 0.0003\n" [exponential 0.88 0.80 1e-5]
} -returnCodes error -result {missing raw measure stop_s}

test step-garbled-row "a row of three columns fails" -body {
    benches_post::step $log [list {0 0.88} {1e-7 0.88 0.1}]
} -returnCodes error -result {expected time and PR in each row}

# a run at typical, its flat stretches thinned out; ngspice's own measure of
# the last crossing of the band gave 42.365 us, 22.365 us after the fall
test step-run "a run's trace gives the settling that ngspice measured" -body {
    set output [benches_post::report step [file join $cases step_run]]
    regexp -line {^settle_us = (\S+)$} $output -> settle
    format %.3f $settle
} -result 22.365

test step-run-cut "a run's trace cut short at 0.5 ms fails" -body {
    benches_post::report step [file join $cases step_cut]
} -returnCodes error -match glob -result {the trace ends at 4.9225* s, not at the end of the run (0.0012 s)}

test step-run-no-table "a run folder without its trace fails" -body {
    set folder [makeDirectory step_no_table]
    makeFile $log run.log $folder
    benches_post::report step $folder
} -returnCodes error -match glob -result {missing table *step.txt}

cleanupTests
