#!/usr/bin/env tclsh
# tclsh scripts/run_bench.tcl ?-out FOLDER? BENCH CORNER ?NAME=VALUE ...?

source [file join [file dirname [file normalize [info script]]] project.tcl]

proc fail {message} {
    puts stderr "run_bench: $message"
    exit 1
}

proc run_bench {bench_name corner_name overrides folder} {
    set root $project::root
    set benches [project::benches]

    if {![dict exists $benches $bench_name]} {
        fail "unknown bench '$bench_name' (benches: [lsort [dict keys $benches]])"
    }
    if {[catch {project::corner $corner_name} corner]} {
        fail $corner
    }
    set bench [dict get $benches $bench_name]
    if {![dict exists $bench deck]} {
        fail "bench '$bench_name' is a command bench; run it through signoff"
    }
    set deck [file join $root [dict get $bench deck]]
    if {![file readable $deck]} {
        fail "missing deck [dict get $bench deck]"
    }
    set handle [open $deck]
    set text [read $handle]
    close $handle

    set seed ""
    if {[dict exists $overrides seed]} {
        set seed [dict get $overrides seed]
        dict unset overrides seed
    }
    if {[catch {project::compose $text $corner_name -seed $seed -params $overrides -options [project::spice_options]} text]} {
        fail $text
    }

    # run folder
    if {$folder eq ""} {
        set folder [file join $root build sim $bench_name $corner_name]
    }
    set folder [file normalize $folder]
    project::run_folder $folder

    # ngspice folds the case of a co-simulation path, so each one gets a plain link
    set count 0
    while {[regexp {sim_args=\["(/[^"]*)"\]} $text -> target]} {
        if {![file readable $target]} {
            fail "missing co-simulation file $target (run make rtl)"
        }
        incr count
        file link -symbolic [file join $folder cosim$count] $target
        set text [string map [list "\"$target\"" "\"./cosim$count\""] $text]
    }
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle

    # simulation
    set log [file join $folder run.log]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b run.sp >& $log} result options]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed for $bench_name at $corner_name, see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|no such vector|measure.*failed} $line]} {
            fail "ngspice reported '$line' for $bench_name at $corner_name, see $log"
        }
    }
    set figures [project::figures $text]

    # post script
    if {[dict exists $bench post]} {
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_CORNER) $corner_name
        set ::env(SIGNOFF_VDD) [dict get $corner vdd]
        set ::env(SIGNOFF_TEMP) [dict get $corner temp]
        cd $root
        if {[catch {exec -ignorestderr {*}[dict get $bench post] 2>@ stderr} output]} {
            fail "post script of $bench_name failed: $output"
        }
        puts $output
        set figures [dict merge $figures [project::figures $output]]
    }
    if {[dict size $figures] == 0} {
        fail "$bench_name printed no figure at $corner_name, see $log"
    }
    dict for {name value} $figures {
        puts "$bench_name.$name = $value"
    }
}

# a run folder of its own lets two runs of one bench and corner go side by side
set folder ""
if {[lindex $argv 0] eq "-out"} {
    set folder [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {$folder eq ""} {
        fail "-out needs a folder"
    }
}
if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/run_bench.tcl ?-out FOLDER? BENCH CORNER ?NAME=VALUE ...?"
}
set overrides {}
foreach pair [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(\S+)$} $pair -> name value]} {
        fail "bad override '$pair', expected NAME=VALUE"
    }
    lappend overrides $name $value
}
run_bench [lindex $argv 0] [lindex $argv 1] $overrides $folder
