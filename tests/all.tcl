#!/usr/bin/env tclsh
# runs every tests/*.test in its own tclsh and totals the tcltest counts

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec -ignorestderr [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "[file tail $file]: $skip skipped, counted as failed"
            incr failed $skip
        }
    } else {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
