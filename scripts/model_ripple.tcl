#!/usr/bin/env tclsh
# tclsh scripts/model_ripple.tcl PARAMETERS ?PHASES?: the held shift under a 1 MHz supply sine of
# 20 and 100 mV against the phase of the frame, from the model

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

proc fail {message} {
    puts stderr "model_ripple: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv parameters phases
if {$parameters eq "" || ![file readable $parameters]} {
    fail "usage: tclsh scripts/model_ripple.tcl PARAMETERS ?PHASES?"
}
if {$phases eq ""} {
    set phases 36
}
set handle [open $parameters]
set figures [model_fit::read_parameters [read $handle]]
close $handle
set gain [model_fit::gain $figures 4e-6]

set folder [file join $root build model_ripple]
file mkdir $folder
set compiled [file join $folder ripple.vvp]
set sources [list rtl/bobgrad_sequencer.sv model/bobgrad_model_parameters.sv \
                 model/bobgrad_receptor_model.sv model/bobgrad_model.sv model/bench/ripple_tb.sv]
if {[catch {exec -ignorestderr iverilog -g2012 -o $compiled {*}[lmap source $sources {file join $root $source}]} output]} {
    fail "iverilog: $output"
}

puts "gain $gain"
foreach peak {0.02 0.1} {
    if {[catch {exec -ignorestderr vvp -n $compiled +model_parameters=[file normalize $parameters] \
                    +ripple=$peak +phases=$phases} output]} {
        fail "vvp: $output"
    }
    set records [model_fit::records $output phase {turns shift_h shift_v}]
    if {[llength $records] != $phases} {
        fail "[llength $records] phases of $phases"
    }
    foreach record $records {
        puts [format "ripple %.3f phase_deg %6.1f shift_h_mv %8.4f shift_v_mv %8.4f referred_mv %7.4f" $peak \
                  [expr {360.0 * [dict get $record turns]}] [expr {1e3 * [dict get $record shift_h]}] \
                  [expr {1e3 * [dict get $record shift_v]}] [expr {1e3 * [dict get $record shift_h] / $gain}]]
    }
    puts "worst_referred_mv_at_[expr {round(1000 * $peak)}]mv = [expr {1e3 * [model_fit::worst_shift $records $gain]}]"
}
