package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root scripts run_bench.tcl]

proc run {args} {
    set status [catch {exec [info nameofexecutable] {*}$args 2>@1} output]
    return [list $status $output]
}

test unknown-bench "an unknown bench stops with a message" -body {
    run $runner nosuch tt_1v80_27C
} -match glob -result {1 *unknown bench 'nosuch'*}

test unknown-corner "an unknown corner stops with a message" -body {
    run $runner frame nokit_1v80_27C
} -match glob -result {1 *unknown corner 'nokit_1v80_27C'*}

test bad-override "an override without a value stops" -body {
    run $runner frame tt_1v80_27C iph
} -match glob -result {1 *bad override*}

test missing-netlist "a copy without netlists stops before ngspice" -body {
    set copy [makeDirectory run_bench_copy]
    foreach folder {scripts signoff benches} {
        file copy -force [file join $root $folder] $copy
    }
    run [file join $copy scripts run_bench.tcl] frame tt_1v80_27C
} -match glob -result {1 *missing netlist build/xschem/*}

cleanupTests
