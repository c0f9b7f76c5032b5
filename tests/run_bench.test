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

test garbled-override "an override whose value holds another '=' stops before ngspice" -body {
    run $runner -out [file join [temporaryDirectory] garbled] frame tt_1v80_27C iph=1e-10=2
} -match glob -result {1 *garbled override 'iph=1e-10=2'*}

test missing-netlist "a copy without netlists stops before ngspice" -body {
    set copy [makeDirectory run_bench_copy]
    foreach folder {scripts signoff benches} {
        file copy -force [file join $root $folder] $copy
    }
    run [file join $copy scripts run_bench.tcl] frame tt_1v80_27C
} -match glob -result {1 *missing netlist build/xschem/*}

source [file join $root scripts project.tcl]

test crossed-corner "a crossing of the ranges reads its process, supply and temperature" -body {
    set corner [project::corner fs_1v62_0C]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict exists $corner res]
} -result {fs 1.62 0 0}

test crossed-passives "the passives suffix sets res and cap together" -body {
    set corner [project::corner ss_1v98_70C_rchigh]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
} -result {ss 1.98 70 high high}

test locked-corner-first "a locked corner keeps its own res and cap" -body {
    set corner [project::corner ss_1v62_0C]
    list [dict get $corner res] [dict get $corner cap]
} -result {high high}

test crossed-garbled "a garbled crossing is refused" -body {
    project::corner fs_1v6_0C
} -returnCodes error -match glob -result {unknown corner 'fs_1v6_0C'*}

test crossed-no-kit "a process the kit does not have is refused" -body {
    project::corner nokit_1v62_0C
} -returnCodes error -match glob -result {unknown corner*}

test crossed-outside "a crossing outside the supply range is refused" -body {
    project::corner ff_1v50_27C
} -returnCodes error -match glob -result {*outside 1.62 to 1.98 V*}

test crossed-model-lines "a crossing loads its own process cards" -body {
    set lines [project::model_lines [project::corner sf_1v98_0C_rclow]]
    list [llength [lsearch -all $lines *parameters_fet_sf.spice]] [llength [lsearch -all $lines *res_low__cap_low.spice]]
} -result {1 1}

test seed-turns-on-mismatch "a seed switches the kit's mismatch on and seeds it" -body {
    set lines [project::model_lines [project::corner tt_1v80_27C] 7]
    list [lsearch -inline $lines {.param mc_mm_switch=*}] [lsearch -inline $lines {.option seed=*}]
} -result {{.param mc_mm_switch=1 mc_pr_switch=0} {.option seed=7}}

test no-seed-no-mismatch "without a seed the devices are nominal" -body {
    set lines [project::model_lines [project::corner tt_1v80_27C]]
    list [lsearch -inline $lines {.param mc_mm_switch=*}] [lsearch -inline $lines {.option seed=*}]
} -result {{.param mc_mm_switch=0 mc_pr_switch=0} {}}

test seed-garbled "a seed that is not a positive integer is refused" -body {
    project::model_lines [project::corner tt_1v80_27C] 1x
} -returnCodes error -result {seed '1x' is not a positive integer}

test out-needs-folder "-out without a folder stops" -body {
    run $runner -out
} -match glob -result {1 *}

test pool-order "every command's output lands under its own index, failures too" -body {
    set commands [list {echo first} {sh -c "echo second; exit 3"} {echo third}]
    set result {}
    foreach jobs {1 2 3} {
        set outputs [project::run_pool $commands $jobs]
        lappend result [lmap index {0 1 2} {
            lassign [dict get $outputs $index] status text
            list $status [lindex [split [string trim $text] \n] 0]
        }]
    }
    set result
} -result [lrepeat 3 {{done first} {failed second} {done third}}]

test jobs-option "a leading -jobs is taken off the arguments" -body {
    list [project::jobs_option {-jobs 3 frame tt} 1] [project::jobs_option {frame tt} 4]
} -result {{3 {frame tt}} {4 {frame tt}}}

test jobs-option-garbled "a -jobs without a positive count fails" -body {
    project::jobs_option {-jobs 0 frame} 1
} -returnCodes error -result {-jobs needs a positive count}

cleanupTests
