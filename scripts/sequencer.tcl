#!/usr/bin/env tclsh
# sequencer bench and reset test in Icarus, with their failures summed

namespace eval sequencer {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the model's figures at typical, written by make model-records; a path
    # relative to the project's root, or absolute
    variable parameters model/parameters/tt_1v80_27C.txt

    variable benches {
        frame {
            model/bobgrad_model_parameters.sv
            model/bobgrad_receptor_model.sv
            model/bobgrad_model.sv
            rtl/bobgrad_sequencer.sv
            rtl/tb/bobgrad_frame_table.sv
            rtl/tb/bobgrad_sequencer_tb.sv
        }
        reset {
            rtl/bobgrad_sequencer.sv
            rtl/tb/bobgrad_frame_table.sv
            rtl/tb/bobgrad_sequencer_reset_tb.sv
        }
    }
}

# checks and failures from the summary of one bench's log; every FAIL line
# must be counted, and a stop by $fatal or $error is no summary
proc sequencer::summary {text} {
    set checks ""
    set failures ""
    set fail_lines 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^(FATAL|ERROR|VVP error|internal error)} $line]} {
            error "run stopped: $line"
        }
        if {[string match "FAIL *" $line]} {
            incr fail_lines
            continue
        }
        if {![regexp {^\s*(checks|failures)\M} $line -> name]} {
            continue
        }
        if {![regexp {^(checks|failures) = (\d+)$} $line -> name value]} {
            error "garbled summary line: $line"
        }
        if {[set $name] ne ""} {
            error "second $name line"
        }
        set $name $value
    }
    if {$checks eq ""} {
        error "no checks line"
    }
    if {$failures eq ""} {
        error "no failures line"
    }
    if {$checks == 0} {
        error "no check ran"
    }
    if {$fail_lines != $failures} {
        error "failures = $failures, but $fail_lines FAIL lines"
    }
    return [list $checks $failures]
}

# compile and run one bench, returning its log
proc sequencer::run_bench {bench folder} {
    variable root
    variable benches
    variable parameters

    set sources {}
    foreach source [dict get $benches $bench] {
        lappend sources [file join $root $source]
    }
    set program [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]

    # compile
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "compile of the $bench bench failed: $message"
    }

    # run
    set status [catch {exec vvp -n $program +model_parameters=[file join $root $parameters] >& $log} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "vvp of the $bench bench exited with [lindex $code 2], see $log"
        }
        error "vvp of the $bench bench failed: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# both benches on one parameters file, their failures printed and summed
proc sequencer::run {folder} {
    variable root
    variable parameters

    file mkdir $folder
    if {![file readable [file join $root $parameters]]} {
        error "missing model parameters $parameters"
    }
    puts "parameters [file join $root $parameters]"

    set total 0
    foreach bench {frame reset} {
        set text [run_bench $bench $folder]
        if {[catch {summary $text} result]} {
            error "$bench bench: $result, see [file join $folder $bench.log]"
        }
        lassign $result checks failures

        # the first failures, the rest stay in the log
        set shown 0
        foreach line [split $text \n] {
            if {[string match "FAIL *" $line] && [incr shown] <= 20} {
                puts "$bench: $line"
            }
        }
        if {$shown > 20} {
            puts "$bench: [expr {$shown - 20}] more FAIL lines in [file join $folder $bench.log]"
        }
        puts "${bench}_checks = $checks"
        puts "${bench}_failures = $failures"
        incr total $failures
    }
    puts "failures = $total"
    return $total
}

# "-parameters FILE" in place of the committed figures
proc sequencer::options {arguments} {
    variable parameters
    foreach {option value} $arguments {
        if {$option ne "-parameters"} {
            error "unknown option '$option'"
        }
        if {$value eq ""} {
            error "-parameters needs a file"
        }
        set parameters $value
    }
    return $parameters
}

proc sequencer::main {arguments} {
    variable root

    options $arguments
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build sequencer]
    }
    run $folder
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sequencer::main $::argv} message]} {
        puts stderr "sequencer: $message"
        exit 1
    }
}
