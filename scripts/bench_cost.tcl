#!/usr/bin/env tclsh
# tclsh scripts/bench_cost.tcl ?-jobs N? ?-out FOLDER? CONFIG BENCH ...
# CPU time of each bench over every run that its rows need, one signoff sim a bench

source [file join [file dirname [file normalize [info script]]] project.tcl]

namespace eval bench_cost {}

# user and system seconds from the file that /usr/bin/time -f "cpu %U %S" wrote
proc bench_cost::read_time {path} {
    if {![file readable $path]} {
        error "missing time record $path"
    }
    set handle [open $path]
    set text [string trim [read $handle]]
    close $handle
    if {[regexp -line {^Command (exited|terminated)} $text line]} {
        error "the timed run failed: $line"
    }
    set last [lindex [split $text \n] end]
    if {![regexp {^cpu\s+(\S+)\s+(\S+)$} $last -> user system]
        || ![string is double -strict $user] || ![string is double -strict $system]} {
        error "garbled time record in $path: $last"
    }
    return [expr {$user + $system}]
}

# run folders that signoff sim left for one bench, each holding its log
proc bench_cost::runs {folder bench} {
    set runs {}
    foreach path [lsort [glob -nocomplain -type d -directory [file join $folder spec $bench] *]] {
        if {[file exists [file join $path run.log]] || [file exists [file join $path command.log]]} {
            lappend runs [file tail $path]
        }
    }
    if {[llength $runs] == 0} {
        error "no run of bench $bench in $folder"
    }
    return $runs
}

# one table row: bench, runs, CPU seconds a run, CPU minutes
proc bench_cost::row {bench runs seconds} {
    if {$runs < 1 || $seconds < 0} {
        error "bench $bench: $runs runs and $seconds s"
    }
    return [list $bench $runs [expr {$seconds / $runs}] [expr {$seconds / 60.0}]]
}

proc bench_cost::table {rows} {
    set lines [list [format "%-16s %5s %12s %12s" bench runs "s a run" "CPU minutes"]]
    set total 0.0
    foreach row [lsort -real -decreasing -index 3 $rows] {
        lassign $row bench runs each minutes
        lappend lines [format "%-16s %5d %12.1f %12.1f" $bench $runs $each $minutes]
        set total [expr {$total + $minutes}]
    }
    lappend lines [format "%-16s %5s %12s %12.1f" total "" "" $total]
    return [join $lines \n]
}

proc bench_cost::main {arguments} {
    lassign [project::jobs_option $arguments 4] jobs arguments
    set out [file join $project::root build bench_cost]
    if {[lindex $arguments 0] eq "-out"} {
        set out [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        error "usage: tclsh scripts/bench_cost.tcl ?-jobs N? ?-out FOLDER? CONFIG BENCH ..."
    }
    set benches [lassign $arguments config]
    file delete -force $out
    file mkdir $out

    set commands {}
    foreach bench $benches {
        lappend commands [list /usr/bin/time -f "cpu %U %S" -o [file join $out $bench.time] \
            signoff sim $config $bench -j 1 --out [file join $out $bench]]
    }
    set outputs [project::run_pool $commands $jobs]

    set rows {}
    foreach bench $benches index [lsort -integer [dict keys $outputs]] {
        lassign [dict get $outputs $index] status text
        set handle [open [file join $out $bench.log] w]
        puts -nonewline $handle $text
        close $handle
        if {$status ne "done"} {
            error "signoff sim of $bench failed, see [file join $out $bench.log]"
        }
        set seconds [read_time [file join $out $bench.time]]
        lappend rows [row $bench [llength [runs [file join $out $bench] $bench]] $seconds]
    }
    puts [table $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench_cost::main $argv} message]} {
        puts stderr "bench_cost: $message"
        exit 1
    }
}
