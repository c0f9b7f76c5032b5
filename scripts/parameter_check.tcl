#!/usr/bin/env tclsh
# the model figures that the last sign-off run built, against the committed copy that the sequencer bench reads

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] sequencer.tcl]

namespace eval parameter_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        vdd_v vmid_v ut_v pr_at_1na_v pr_slope_v dark_a v0_h_v v0_v_v kappa int_rate_v_per_s
        trim_step_v pedestal_h_v pedestal_v_v hold_gain droop_v_per_s ripple_sampling
        ripple_delay_s ripple_holding edge_hh_v edge_hl_v edge_vh_v edge_vl_v
    }
}

# figures of one parameters file, which must be written at CORNER and give each
# of the model's figures exactly once
proc parameter_check::figures {path corner} {
    variable names
    if {![file readable $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line {^# bobgrad model figures at (\S+), written by } $text -> found]} {
        error "$path does not say at which corner it was written"
    }
    if {$found ne $corner} {
        error "$path holds the figures at $found, not at $corner"
    }
    if {[catch {model_fit::read_parameters $text} parameters]} {
        error "$path: $parameters"
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path has no $name"
        }
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            error "$path has a figure $name that the model does not read"
        }
    }
    return $parameters
}

# worst over the patterns that are not settling frames of the agreement between
# the model on the committed figures and the model on the built ones, the built
# ones standing where the transistors stand in the model bench
proc parameter_check::compare {patterns committed built} {
    if {[llength $committed] != [llength $patterns] || [llength $built] != [llength $patterns]} {
        error "[llength $committed] and [llength $built] frames for [llength $patterns] patterns"
    }
    set pairs {}
    foreach pattern $patterns old $committed new $built {
        if {[lindex $pattern 5]} {
            continue
        }
        foreach axis {h v} {
            lappend pairs [list [dict get $old grad_$axis] [dict get $new grad_$axis]]
        }
    }
    return [model_fit::agreement $pairs]
}

# "-built FILE", "-committed FILE", "-corner NAME" and "-out FOLDER", each with a default
proc parameter_check::options {arguments} {
    variable root
    set options [dict create \
        -corner tt_1v80_27C \
        -committed [file join $root model parameters tt_1v80_27C.txt] \
        -out [file join $root build parameter_check]]
    foreach {option value} $arguments {
        if {$option ni {-built -committed -corner -out}} {
            error "unknown option '$option'"
        }
        if {$value eq ""} {
            error "$option needs a value"
        }
        dict set options $option $value
    }
    if {![dict exists $options -built]} {
        dict set options -built [file join $root build model parameters [dict get $options -corner].txt]
    }
    return $options
}

proc parameter_check::main {arguments} {
    variable root
    set options [options $arguments]
    set corner [dict get $options -corner]
    set folder [file normalize [dict get $options -out]]
    file delete -force $folder
    file mkdir [file join $folder committed] [file join $folder built]

    # both files whole
    set built [file normalize [dict get $options -built]]
    set committed [file normalize [dict get $options -committed]]
    figures $built $corner
    figures $committed $corner

    # the model over the whole-cell patterns on each
    set patterns [model_fit::cell_patterns]
    set old [model_fit::run_model $root [file join $folder committed] $committed $patterns]
    set new [model_fit::run_model $root [file join $folder built] $built $patterns]
    set agreement [compare $patterns $old $new]
    puts "parameter_agreement = $agreement"

    # the sequencer bench on the built figures
    set sequencer::parameters $built
    set failures [sequencer::run [file join $folder sequencer]]

    set problems {}
    if {$agreement > 1.0} {
        lappend problems "the committed figures are $agreement times the model's allowance away from the built ones; run make model-records"
    }
    if {$failures != 0} {
        lappend problems "the sequencer bench gives $failures failures on the built figures"
    }
    foreach problem $problems {
        puts "parameter check: $problem"
    }
    return [expr {[llength $problems] == 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {parameter_check::main $::argv} passed]} {
        puts stderr "parameter check: $passed"
        exit 1
    }
    if {!$passed} {
        puts "parameter check: FAIL"
        exit 1
    }
    puts "parameter check: PASS"
}
