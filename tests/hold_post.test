package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts benches_post.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc figures {text} {
    set result {}
    foreach {name value} [benches_post::hold $text] {
        lappend result $name [format %.3f $value]
    }
    return $result
}

# A log of four windows. Each holds LEVEL with a 1 mV pedestal and seven flat
# samples; CHANGES lists "window field value" edits on top of that.
proc hold_log {changes} {
    set levels {h_a 1.45 v_a 0.75 h_b 1.10 v_b 1.45}
    set raws [dict create]
    dict for {window level} $levels {
        dict set raws before_$window [expr {$level - 0.001}]
        dict set raws after_$window $level
        dict set raws start_$window $level
        for {set index 0} {$index < 7} {incr index} {
            dict set raws sample_${window}_$index $level
        }
    }
    foreach {name value} $changes {
        dict set raws $name $value
    }
    set text "expect windows 4\nexpect samples 28\n"
    dict for {name value} $raws {
        append text "raw $name $value\n"
    }
    return $text
}

test hold-known "droop, pedestal and the four levels" -body {
    figures [hold_log {sample_v_a_3 0.7493 before_h_b 1.0975}]
} -result {droop_mv 0.700 pedestal_mv 2.500 level_h_a_v 1.450 level_v_a_v 0.750 level_h_b_v 1.100 level_v_b_v 1.450}

test hold-droop-either-sign "a rise and a fall of the held level count alike" -body {
    list [dict get [figures [hold_log {sample_h_a_2 1.4512}]] droop_mv] \
        [dict get [figures [hold_log {sample_h_a_2 1.4488}]] droop_mv]
} -result {1.200 1.200}

test hold-droop-worst-first "the worst sample counts in the first window" -body {
    dict get [figures [hold_log {sample_h_a_0 1.4515 sample_v_b_6 1.4505}]] droop_mv
} -result 1.500

test hold-droop-worst-last "the worst sample counts in the last window" -body {
    dict get [figures [hold_log {sample_h_a_0 1.4505 sample_v_b_6 1.4515}]] droop_mv
} -result 1.500

test hold-droop-from-start "droop is taken from the level after the hold edge, not before it" -body {
    dict get [figures [hold_log {before_v_b 1.440}]] droop_mv
} -result 0.000

test hold-pedestal-worst "the worst pedestal counts, first window or last" -body {
    list [dict get [figures [hold_log {after_h_a 1.453 after_v_b 1.451}]] pedestal_mv] \
        [dict get [figures [hold_log {after_h_a 1.451 after_v_b 1.453}]] pedestal_mv]
} -result {4.000 4.000}

test hold-short-high "levels that stop below 1.4 V fail" -body {
    benches_post::hold [hold_log {start_h_a 1.39 start_v_b 1.39}]
} -returnCodes error -result {held levels 0.750 to 1.390 V fall short of 0.8 to 1.4 V}

test hold-short-low "levels that stop above 0.8 V fail" -body {
    benches_post::hold [hold_log {start_v_a 0.81}]
} -returnCodes error -result {held levels 0.810 to 1.450 V fall short of 0.8 to 1.4 V}

test hold-run "raw measures of a hold run at ff and 70 C" -body {
    figures [read_case hold_run.log]
} -result {droop_mv 0.670 pedestal_mv 4.670 level_h_a_v 1.573 level_v_a_v 0.669 level_h_b_v 1.099 level_v_b_v 1.573}

test hold-cut "a log cut after two windows fails" -body {
    benches_post::hold [read_case hold_cut.log]
} -returnCodes error -result {2 windows in the log, expected 4}

test hold-sample-lost "a window one sample short fails" -body {
    set text [hold_log {}]
    regsub -line {^raw sample_h_b_4 .*$} $text {} text
    benches_post::hold $text
} -returnCodes error -result {27 samples in the log, expected 28}

test hold-no-count "a log without its expected counts fails" -body {
    benches_post::hold [string map {"expect windows 4\n" ""} [hold_log {}]]
} -returnCodes error -result {the log gives no expected count of windows}

test hold-garbled "a level that is no number fails" -body {
    benches_post::hold [hold_log {start_v_a 0.75x}]
} -returnCodes error -result {garbled raw measure: raw start_v_a 0.75x}

test hold-missing-pedestal "a window without GRAD before its hold edge fails" -body {
    set text [hold_log {}]
    regsub -line {^raw before_v_a .*$} $text {} text
    benches_post::hold $text
} -returnCodes error -result {missing raw measure before_v_a}

test hold-window-without-samples "a window whose samples are all missing fails, though the count is met" -body {
    set text [hold_log {}]
    for {set index 0} {$index < 7} {incr index} {
        set text [string map [list "raw sample_v_b_$index " "raw sample_h_a_[expr {$index + 7}] "] $text]
    }
    benches_post::hold $text
} -returnCodes error -result {window v_b has no sample}

test hold-stray-sample "a sample of no window fails" -body {
    set text [string map {"expect samples 28" "expect samples 29"} [hold_log {}]]
    benches_post::hold "${text}raw sample_h_c_0 1.1\n"
} -returnCodes error -result {sample h_c_0 belongs to no window}

test hold-report "a run folder's log gives the figure lines" -body {
    set folder [makeDirectory hold_run]
    makeFile [hold_log {sample_v_a_3 0.7493}] run.log $folder
    lrange [split [benches_post::report hold $folder] \n] 0 1
} -result {{droop_mv = 0.7} {pedestal_mv = 1}}

test hold-report-no-log "a run folder without its log fails" -body {
    benches_post::report hold [makeDirectory hold_empty]
} -returnCodes error -match glob -result {missing *run.log}

test hold-report-unknown "a bench without a post fails" -body {
    set folder [makeDirectory hold_other]
    makeFile [hold_log {}] run.log $folder
    benches_post::report frame $folder
} -returnCodes error -result {no post for bench 'frame'}

cleanupTests
