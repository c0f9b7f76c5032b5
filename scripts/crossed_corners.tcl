#!/usr/bin/env tclsh
# tclsh scripts/crossed_corners.tcl ?-jobs N? ?BENCH ...?

source [file join [file dirname [file normalize [info script]]] project.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "crossed_corners: $message"
    exit 1
}

# crossings of the ranges that the locked corners leave out
set crossings {
    ss_1v62_70C ss_1v98_70C ss_1v98_0C
    ff_1v98_0C ff_1v62_0C ff_1v62_70C
    tt_1v62_27C tt_1v98_27C
    sf_1v62_0C sf_1v62_70C sf_1v98_70C
    fs_1v62_0C fs_1v62_70C fs_1v98_70C
    ss_1v62_0C_rclow ff_1v98_70C_rchigh
}

# each block's shortest bench, its settings and the figures that judge it
set plans {
    receptor_loop {{{iph=1e-10} {iph=1e-8}} {phase_margin_deg}}
    step {{{}} {settle_us}}
    hold_loop {{{}} {phase_margin_deg}}
    hold {{{}} {droop_mv pedestal_mv}}
    saliency {{{}} {decision_errors}}
    frame {{{iph=1e-10} {iph=1e-9} {iph=2.5e-9}} {decision_errors v0_mv gain}}
}

if {[catch {project::jobs_option $argv 4} parsed]} {
    fail $parsed
}
lassign $parsed jobs argv
set chosen $argv
if {[llength $chosen] == 0} {
    set chosen [dict keys $plans]
}
foreach bench $chosen {
    if {![dict exists $plans $bench]} {
        fail "no plan for bench '$bench' (plans: [dict keys $plans])"
    }
}

set root $project::root
set folder [file join $root build crossed [join $chosen _]]
file delete -force $folder
file mkdir $folder
set runner [file join $root scripts run_bench.tcl]

set cases {}
set commands {}
foreach bench $chosen {
    lassign [dict get $plans $bench] settings
    foreach corner $crossings {
        foreach setting $settings {
            set name [join [list $bench $corner {*}[string map {= _} $setting]] _]
            lappend cases [list $bench $corner $setting $name]
            lappend commands [list [info nameofexecutable] $runner -out [file join $folder $name] \
                $bench $corner {*}$setting]
        }
    }
}
set outputs [project::run_pool $commands $jobs]

# one row a case, its judging figures, and every figure in a table
set failed 0
set handle [open [file join $folder results.csv] w]
puts $handle "bench,corner,setting,figure,value"
foreach entry $cases index [lsort -integer [dict keys $outputs]] {
    lassign $entry bench corner setting name
    lassign [dict get $outputs $index] status text
    set log [open [file join $folder $name.log] w]
    puts $log $text
    close $log
    set line [format "%-14s %-20s %-14s" $bench $corner [join $setting]]
    if {$status eq "failed" || [catch {measure::bench_figures $text $bench} figures]} {
        incr failed
        puts "$line  failed, see [file join $folder $name.log]"
        continue
    }
    foreach key [lindex [dict get $plans $bench] 1] {
        if {[dict exists $figures $key]} {
            append line [format "  %s %.4g" $key [dict get $figures $key]]
        } else {
            append line "  $key missing"
            incr failed
        }
    }
    puts $line
    dict for {figure value} $figures {
        puts $handle [join [list $bench $corner [join $setting] $figure $value] ,]
    }
}
close $handle
puts "cases: [llength $cases], failed or incomplete: $failed"
puts "table: [file join $folder results.csv]"
exit [expr {$failed > 0}]
