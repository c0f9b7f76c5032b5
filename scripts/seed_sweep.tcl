#!/usr/bin/env tclsh
# tclsh scripts/seed_sweep.tcl ?-jobs N? BENCH CORNER COUNT ?NAME=VALUE ...?

source [file join [file dirname [file normalize [info script]]] project.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc fail {message} {
    puts stderr "seed_sweep: $message"
    exit 1
}

if {[catch {project::jobs_option $argv 1} parsed]} {
    fail $parsed
}
lassign $parsed jobs argv
if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/seed_sweep.tcl ?-jobs N? BENCH CORNER COUNT ?NAME=VALUE ...?"
}
lassign $argv bench corner count
set overrides [lrange $argv 3 end]
if {![string is integer -strict $count] || $count < 2} {
    fail "COUNT must be an integer of at least 2"
}
foreach pair $overrides {
    if {[string match seed=* $pair]} {
        fail "the sweep sets the seed itself"
    }
}

# one run folder per seed
set root $project::root
set folder [file join $root build sweep ${bench}_$corner]
file delete -force $folder
file mkdir $folder
set runner [file join $root scripts run_bench.tcl]

set commands {}
for {set seed 1} {$seed <= $count} {incr seed} {
    lappend commands [list [info nameofexecutable] $runner -out [file join $folder seed_$seed] \
        $bench $corner {*}$overrides seed=$seed]
}
set outputs [dict create]
dict for {index entry} [project::run_pool $commands $jobs] {
    dict set outputs [expr {$index + 1}] $entry
}

# figures of every seed
set table {}
set failed {}
dict for {seed entry} $outputs {
    lassign $entry status text
    set handle [open [file join $folder seed_$seed.log] w]
    puts $handle $text
    close $handle
    if {$status eq "failed"} {
        lappend failed $seed
        continue
    }
    if {[catch {measure::bench_figures $text $bench} figures]} {
        lappend failed $seed
        puts stderr "seed $seed: $figures"
        continue
    }
    lappend table $seed $figures
}
if {[llength $table] == 0} {
    fail "no seed gave figures, see $folder"
}

set names [lsort [dict keys [lindex $table 1]]]
set handle [open [file join $folder results.csv] w]
puts $handle [join [linsert $names 0 seed] ,]
foreach {seed figures} $table {
    set row [list $seed]
    foreach name $names {
        lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
    }
    puts $handle [join $row ,]
}
close $handle

puts [format "%-28s %12s %12s %12s %12s %6s" figure mean sigma min max runs]
foreach name $names {
    set values {}
    foreach {seed figures} $table {
        if {[dict exists $figures $name]} {
            lappend values [dict get $figures $name]
        }
    }
    if {[llength $values] < 2} {
        continue
    }
    lassign [measure::statistics $values] mean sigma low high
    puts [format "%-28s %12.5g %12.5g %12.5g %12.5g %6d" $name $mean $sigma $low $high [llength $values]]
}
puts "seeds run: $count, failed: [llength $failed][expr {[llength $failed] ? " ([join [lsort -integer $failed] {, }])" : ""}]"
puts "table: [file join $folder results.csv]"
exit [expr {[llength $failed] > 0}]
