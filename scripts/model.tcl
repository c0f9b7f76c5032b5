#!/usr/bin/env tclsh
# model bench: block runs at the corner, the model's fit, the model in Icarus, and its agreement

source [file join [file dirname [file normalize [info script]]] project.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval bench {
    # decks waiting, each {name includes after}, in the order they start
    variable waiting {}
    # channel of each deck that runs
    variable running [dict create]
    # log text of each deck that has been analysed
    variable finished [dict create]
    # what each running deck has printed so far
    variable output [dict create]
    variable event ""
    # decks at once, one ngspice thread each
    variable jobs 2
}

proc fail {message} {
    foreach channel [dict values $bench::running] {
        catch {exec kill {*}[pid $channel]}
        catch {close $channel}
    }
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# one deck in its own folder under the run folder
proc bench::compose {name includes parameters} {
    set folder [file join $::run_folder $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

    set body [split [read_text [file join $::root benches $name.sp]] \n]
    set text [list [lindex $body 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach include $includes {
        lappend text ".include \$ROOT/$include"
    }
    lappend text {*}[lrange $body 1 end]
    if {[catch {project::expand [join $text \n]} text]} {
        fail $text
    }
    if {[string first "* from $::root/spice/core.spice" $text] >= 0} {
        fail "$name takes the core's schematic; a model deck must take it from the sign-off netlist"
    }
    foreach {parameter value} $parameters {
        set text [string map [list "\n.end\n" "\n.param $parameter=$value\n.end\n"] $text]
    }
    write_text [file join $folder run.sp] $text
    return $folder
}

# ngspice on one deck in the background, one thread; its output is gathered
# from the pipe and written to run.log once it ends
proc bench::start {name includes parameters} {
    variable running
    variable output
    set folder [compose $name $includes $parameters]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b run.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list bench::ended $name $channel]
    dict set running $name $channel
    dict set output $name ""
}

proc bench::ended {name channel} {
    variable output
    variable event
    dict append output $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    write_text [file join $::run_folder $name run.log] [dict get $output $name]
    set event [list $name $status]
}

# the log of a deck that ended, with ngspice's own complaints turned into failures
proc bench::log {name status} {
    set log [file join $::run_folder $name run.log]
    set output [read_text $log]
    if {$status} {
        fail "ngspice failed on $name, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|no such vector|measure.*failed|simulation interrupted|timestep too small|aborted} $line]} {
            fail "ngspice reported '$line' on $name, see $log"
        }
    }
    return $output
}

# Starts each waiting deck once the decks that it needs have been analysed, at
# most JOBS at once, and analyses each one as it ends by calling analyse_NAME.
proc bench::run_all {} {
    variable waiting
    variable running
    variable finished
    variable event
    variable jobs
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        set still {}
        foreach deck $waiting {
            lassign $deck name includes after
            set ready [expr {[dict size $running] < $jobs}]
            foreach need $after {
                if {![dict exists $finished $need]} {
                    set ready 0
                }
            }
            if {$ready} {
                start $name $includes [parameters_$name]
            } else {
                lappend still $deck
            }
        }
        set waiting $still
        if {[dict size $running] == 0} {
            fail "decks [lmap deck $waiting {lindex $deck 0}] wait for decks that never ran"
        }
        set event ""
        vwait bench::event
        lassign $event name status
        dict unset running $name
        set output [log $name $status]
        if {[catch {analyse_$name $output} message]} {
            fail "$name: $message"
        }
        dict set finished $name $output
    }
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists ::env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set root $project::root
set run_folder [file normalize $::env(SIGNOFF_DIR)]
set vdd $::env(SIGNOFF_VDD)
set thermal_voltage [expr {1.380649e-23 * ($::env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]

# The figures also go to the project's own build folder, where the parameter
# check compares them with the committed copy. An earlier file goes first, so
# that a failed run leaves none behind.
set built [file join $root build model parameters $::env(SIGNOFF_CORNER).txt]
file delete -force $built

# photoreceptor
proc parameters_model_receptor {} {}

proc analyse_model_receptor {log} {
    set records [model_fit::records $log receptor {iph pr}]
    measure::check_count $log receptor [llength $records]
    set points {}
    foreach record $records {
        lappend points [list [dict get $record iph] [dict get $record pr]]
    }
    set ::receptor [model_fit::receptor $points]
}

# difference circuit and holds, at the PR level of 1 nA
proc parameters_model_difference {} {
    list cm [dict get $::receptor pr_at_1na_v]
}

proc analyse_model_difference {log} {
    set frames [model_fit::records $log frame {dh dv int_h vmid_h int_v vmid_v grad_h grad_v vmid}]
    measure::check_count $log frame [llength $frames]
    if {[llength $frames] != 13} {
        error "[llength $frames] frames, expected 13"
    }
    set law_points {}
    set hold_points {}
    set vmid_sum 0.0
    foreach record [lrange $frames 1 11] {
        set mid [dict get $record vmid]
        set vmid_sum [expr {$vmid_sum + $mid}]
        foreach axis {h v} {
            set level [expr {[dict get $record int_$axis] - [dict get $record vmid_$axis]}]
            lappend law_points [list $axis [dict get $record d$axis] $level]
            lappend hold_points [list $axis $level [expr {[dict get $record grad_$axis] - $mid}]]
        }
    }
    set ::vmid_level [expr {$vmid_sum / 11.0}]
    set ::law [model_fit::difference $law_points $::thermal_voltage]
    if {[dict get $::law at_edge]} {
        puts "note: kappa [dict get $::law kappa] at the end of its range, the tanh law does not fit"
    }
    set ::hold [model_fit::hold $hold_points]

    set raw [measure::raw $log {t_int droop_span droop_h droop_v}]
    set ::integration [dict get $raw t_int]
    if {$::integration < 3e-6 || $::integration > 5e-6} {
        error "integration time $::integration outside 3 to 5 us"
    }

    # trim step from the last frame, +8 on H and -8 on V at zero difference, through
    # the small-signal gain of the integrator
    set integrator_gain [expr {[dict get $::law amplitude_v] * [dict get $::law kappa] / (2.0 * $::thermal_voltage)}]
    set trimmed [lindex $frames 12]
    set steps {}
    foreach axis {h v} code {8 -8} {
        set shift [expr {[dict get $trimmed int_$axis] - [dict get $trimmed vmid_$axis] - [dict get $::law v0_${axis}_v]}]
        lappend steps [expr {($shift / $integrator_gain - [dict get $trimmed d$axis]) / $code}]
    }
    set ::trim_step [expr {([lindex $steps 0] + [lindex $steps 1]) / 2.0}]
    set ::droop [model_fit::droop $raw]
}

# supply transfer at 1 MHz
proc parameters_model_ripple {} {}

proc analyse_model_ripple {log} {
    if {![regexp {ripple sampling (\S+) phase_deg (\S+)} $log -> sampling phase]
        || ![regexp {ripple holding (\S+)} $log -> holding]} {
        error "no ripple record"
    }
    foreach value [list $sampling $phase $holding] {
        if {![string is double -strict $value]} {
            error "garbled ripple record '$value'"
        }
    }
    set ::ripple [dict create sampling $sampling phase $phase holding $holding \
                      delay [model_fit::phase_delay $phase 1e6]]
}

# window edges at the threshold of 20 mV times the small-signal gain
proc parameters_model_edges {} {
    set ::gain [expr {[dict get $::law amplitude_v] * [dict get $::law kappa] / (2.0 * $::thermal_voltage)
                      * [dict get $::hold hold_gain]}]
    list width [expr {0.02 * $::gain}]
}

proc analyse_model_edges {log} {
    set start [dict get [measure::raw $log {fine_start}] fine_start]
    set runs [measure::records $log run {fired end yes_h yes_v}]
    measure::check_count $log run [llength $runs]
    model_fit::check_runs $runs $start $::vdd
    set records [model_fit::records $log edge {offset}]
    measure::check_count $log edge [llength $records]
    set ::edges [dict create]
    foreach record $records {
        dict set ::edges [dict get $record index] [dict get $record offset]
    }
    if {[lsort [dict keys $::edges]] ne {1 2 3 4}} {
        error "edge records [dict keys $::edges], expected 1 to 4"
    }
    dict for {edge offset} $::edges {
        if {abs($offset) > 0.0079} {
            puts "note: window edge $edge at the end of its search range"
        }
    }
}

# the whole cell on transistors
proc parameters_model_cell {} {}

proc analyse_model_cell {log} {
    set ::measured [model_fit::records $log frame {grad_h grad_v dh dv}]
    measure::check_count $log frame [llength $::measured]
}

# the whole cell in its array, each frame from the idle state
proc parameters_model_idle {} {}

proc analyse_model_idle {log} {
    set ::idle_measured [model_fit::records $log frame {grad_h grad_v dh dv}]
    measure::check_count $log frame [llength $::idle_measured]
}

# The chain receptor, difference, edges sets the time, so it goes first in each
# free slot; the whole-cell, idle and ripple decks run beside it.
set bench::waiting {
    {model_receptor {benches/loads.inc} {}}
    {model_cell {spice/bobgrad_cell.spice benches/loads.inc benches/array.inc benches/model_train.inc} {}}
    {model_idle {spice/bobgrad_cell.spice benches/loads.inc benches/array.inc benches/model_train.inc} {}}
    {model_difference {spice/bobgrad_cell.spice benches/loads.inc} {model_receptor}}
    {model_ripple {} {}}
    {model_edges {} {model_difference}}
}
bench::run_all

# the model's figures at this corner
set parameters [dict create \
    vdd_v $vdd vmid_v $vmid_level ut_v $thermal_voltage \
    pr_at_1na_v [dict get $receptor pr_at_1na_v] pr_slope_v [dict get $receptor pr_slope_v] \
    dark_a [dict get $receptor dark_a] \
    v0_h_v [dict get $law v0_h_v] v0_v_v [dict get $law v0_v_v] kappa [dict get $law kappa] \
    int_rate_v_per_s [expr {[dict get $law amplitude_v] / $integration}] trim_step_v $trim_step \
    pedestal_h_v [dict get $hold pedestal_h_v] pedestal_v_v [dict get $hold pedestal_v_v] \
    hold_gain [dict get $hold hold_gain] droop_v_per_s $droop \
    ripple_sampling [dict get $ripple sampling] ripple_delay_s [dict get $ripple delay] \
    ripple_holding [dict get $ripple holding] \
    edge_hh_v [dict get $edges 1] edge_hl_v [dict get $edges 2] \
    edge_vh_v [dict get $edges 3] edge_vl_v [dict get $edges 4]]
set lines [list "# bobgrad model figures at $::env(SIGNOFF_CORNER), written by scripts/model.tcl from the block runs"]
dict for {name value} $parameters {
    lappend lines "$name $value"
}
set text "[join $lines \n]\n"
write_text [file join $run_folder parameters.txt] $text

# written whole and then renamed, so that a reader never finds half a file
file mkdir [file dirname $built]
write_text $built.part $text
file rename -force $built.part $built

# The model under the sequencer over the same photocurrents as a deck, which the
# deck's measured PR differences must match; its GRAD - VMID pairs (model, cell)
# over the frames that do not only settle the cell.
proc compare {deck patterns measured folder} {
    if {[catch {model_fit::check_patterns $patterns $measured $::receptor} message]} {
        fail "$deck: $message"
    }
    file mkdir $folder
    if {[catch {model_fit::run_model $::root $folder [file join $::run_folder parameters.txt] $patterns} modelled]} {
        fail $modelled
    }
    set pairs {}
    puts "$deck"
    puts [format "%-6s %-9s %-7s %-7s %10s %10s %10s %10s" frame level h_ratio v_ratio model_h cell_h model_v cell_v]
    foreach pattern $patterns model $modelled cell $measured {
        lassign $pattern index left right up down settle
        if {$settle} {
            continue
        }
        foreach axis {h v} {
            lappend pairs [list [dict get $model grad_$axis] [dict get $cell grad_$axis]]
        }
        puts [format "%-6d %-9.3g %-7.3g %-7.3g %10.4f %10.4f %10.4f %10.4f" $index \
                  [expr {pow($left * $right * $up * $down, 0.25)}] [expr {$right / $left}] [expr {$up / $down}] \
                  [dict get $model grad_h] [dict get $cell grad_h] [dict get $model grad_v] [dict get $cell grad_v]]
    }
    return $pairs
}

set pairs [compare model_cell [model_fit::cell_patterns] $measured $run_folder]
set idle_pairs [compare model_idle [model_fit::idle_patterns] $idle_measured [file join $run_folder model_idle model]]

foreach {name value} [list \
    receptor_pr_1na_v [dict get $receptor pr_at_1na_v] \
    receptor_slope_mv [expr {1e3 * [dict get $receptor pr_slope_v]}] \
    receptor_dark_pa [expr {1e12 * [dict get $receptor dark_a]}] \
    kappa [dict get $law kappa] \
    swing_mv [expr {1e3 * [dict get $law amplitude_v]}] \
    v0_h_mv [expr {1e3 * [dict get $law v0_h_v]}] \
    v0_v_mv [expr {1e3 * [dict get $law v0_v_v]}] \
    law_residual_mv [expr {1e3 * [dict get $law residual_v]}] \
    pedestal_h_mv [expr {1e3 * [dict get $hold pedestal_h_v]}] \
    pedestal_v_mv [expr {1e3 * [dict get $hold pedestal_v_v]}] \
    hold_gain [dict get $hold hold_gain] \
    trim_step_mv [expr {1e3 * $trim_step}] \
    droop_mv_per_ms $droop \
    ripple_sampling_db [expr {20.0 * log10([dict get $ripple sampling])}] \
    ripple_phase_deg [dict get $ripple phase] \
    ripple_holding_db [expr {20.0 * log10([dict get $ripple holding])}] \
    edge_hh_mv [expr {1e3 * [dict get $edges 1]}] \
    edge_hl_mv [expr {1e3 * [dict get $edges 2]}] \
    edge_vh_mv [expr {1e3 * [dict get $edges 3]}] \
    edge_vl_mv [expr {1e3 * [dict get $edges 4]}] \
    gain $gain] {
    puts "$name = $value"
}
puts "agreement = [model_fit::agreement $pairs]"
puts "agreement_idle = [model_fit::agreement $idle_pairs]"
