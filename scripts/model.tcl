#!/usr/bin/env tclsh
# model bench: block runs at the corner, the model's fit, the model in Icarus, and its agreement

source [file join [file dirname [file normalize [info script]]] project.tcl]
source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

proc fail {message} {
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

# one deck in its own folder under the run folder; returns its log
proc simulate {name includes parameters} {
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

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr ngspice -b run.sp >& $log}]
    cd $here
    set output [read_text $log]
    if {$status} {
        fail "ngspice failed on $name, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|no such vector|measure.*failed|simulation interrupted} $line]} {
            fail "ngspice reported '$line' on $name, see $log"
        }
    }
    return $output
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

# photoreceptor
set log [simulate model_receptor {benches/loads.inc} {}]
set points {}
foreach record [model_fit::records $log receptor {iph pr}] {
    lappend points [list [dict get $record iph] [dict get $record pr]]
}
set receptor [model_fit::receptor $points]
set common_mode [expr {[dict get $receptor pr_at_1na_v]}]

# difference circuit and holds
set log [simulate model_difference {spice/bobgrad_cell.spice benches/loads.inc} [list cm $common_mode]]
set frames [model_fit::records $log frame {dh dv int_h vmid_h int_v vmid_v grad_h grad_v vmid}]
if {[llength $frames] != 13} {
    fail "difference run gave [llength $frames] frames, expected 13"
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
set vmid_level [expr {$vmid_sum / 11.0}]
set law [model_fit::difference $law_points $thermal_voltage]
if {[dict get $law at_edge]} {
    puts "note: kappa [dict get $law kappa] at the end of its range, the tanh law does not fit"
}
set hold [model_fit::hold $hold_points]

set integration [lindex [regexp -inline {t_int\s+(\S+)} $log] 1]
if {![string is double -strict $integration] || $integration < 3e-6 || $integration > 5e-6} {
    fail "integration time '$integration' not read or outside 3 to 5 us"
}

# trim step from the last frame, +8 on H and -8 on V at zero difference, through
# the small-signal gain of the integrator
set integrator_gain [expr {[dict get $law amplitude_v] * [dict get $law kappa] / (2.0 * $thermal_voltage)}]
set trimmed [lindex $frames 12]
set steps {}
foreach axis {h v} code {8 -8} {
    set shift [expr {[dict get $trimmed int_$axis] - [dict get $trimmed vmid_$axis] - [dict get $law v0_${axis}_v]}]
    lappend steps [expr {($shift / $integrator_gain - [dict get $trimmed d$axis]) / $code}]
}
set trim_step [expr {([lindex $steps 0] + [lindex $steps 1]) / 2.0}]

# droop over the idle time after the last frame
if {![regexp {droop span (\S+) grad_h (\S+) (\S+) grad_v (\S+) (\S+)} $log -> span h0 h1 v0 v1]} {
    fail "no droop record"
}
set droop [expr {(($h1 - $h0) + ($v1 - $v0)) / 2.0 / $span}]


# supply transfer at 1 MHz
set log [simulate model_ripple {} {}]
if {![regexp {ripple sampling (\S+) phase_deg (\S+)} $log -> sampling phase]
    || ![regexp {ripple holding (\S+)} $log -> holding]} {
    fail "no ripple record"
}
foreach value [list $sampling $phase $holding] {
    if {![string is double -strict $value]} {
        fail "garbled ripple record '$value'"
    }
}
set ripple_delay [model_fit::phase_delay $phase 1e6]

# window edges at the threshold of 20 mV times the small-signal gain
set gain [expr {[dict get $law amplitude_v] * [dict get $law kappa] / (2.0 * $thermal_voltage)
                * [dict get $hold hold_gain]}]
set width [expr {0.02 * $gain}]
set log [simulate model_edges {} [list width $width]]
if {[regexp {late edge \S+ step \S+ fired \S+} $log late]} {
    fail "a window edge decided outside its fine steps ($late)"
}
set edges {}
foreach record [model_fit::records $log edge {offset}] {
    dict set edges [dict get $record index] [dict get $record offset]
}
if {[lsort [dict keys $edges]] ne {1 2 3 4}} {
    fail "edge records [dict keys $edges], expected 1 to 4"
}
dict for {edge offset} $edges {
    if {abs($offset) > 0.0079} {
        puts "note: window edge $edge at the end of its search range"
    }
}

# the model's figures at this corner
set parameters [dict create \
    vdd_v $vdd vmid_v $vmid_level ut_v $thermal_voltage \
    pr_at_1na_v [dict get $receptor pr_at_1na_v] pr_slope_v [dict get $receptor pr_slope_v] \
    dark_a [dict get $receptor dark_a] \
    v0_h_v [dict get $law v0_h_v] v0_v_v [dict get $law v0_v_v] kappa [dict get $law kappa] \
    int_rate_v_per_s [expr {[dict get $law amplitude_v] / $integration}] trim_step_v $trim_step \
    pedestal_h_v [dict get $hold pedestal_h_v] pedestal_v_v [dict get $hold pedestal_v_v] \
    hold_gain [dict get $hold hold_gain] droop_v_per_s $droop \
    ripple_sampling $sampling ripple_delay_s $ripple_delay ripple_holding $holding \
    edge_hh_v [dict get $edges 1] edge_hl_v [dict get $edges 2] \
    edge_vh_v [dict get $edges 3] edge_vl_v [dict get $edges 4]]
set lines [list "# bobgrad model figures at $::env(SIGNOFF_CORNER), written by scripts/model.tcl from the block runs"]
dict for {name value} $parameters {
    lappend lines "$name $value"
}
write_text [file join $run_folder parameters.txt] "[join $lines \n]\n"

# the whole cell on transistors
set log [simulate model_cell {spice/bobgrad_cell.spice benches/loads.inc benches/array.inc} {}]
set measured [model_fit::records $log frame {grad_h grad_v dh dv}]

# the model under the sequencer over the same photocurrents
set patterns [model_fit::cell_patterns]
if {[llength $patterns] != [llength $measured]} {
    fail "[llength $measured] transistor frames for [llength $patterns] patterns"
}
set lines [list 1e-9]
foreach pattern $patterns {
    lappend lines [join [lrange $pattern 1 4] " "]
}
write_text [file join $run_folder patterns.txt] "[join $lines \n]\n"
set compiled [file join $run_folder agreement.vvp]
set sources [list rtl/bobgrad_sequencer.sv model/bobgrad_model_parameters.sv \
                 model/bobgrad_receptor_model.sv model/bobgrad_model.sv model/bench/agreement_tb.sv]
if {[catch {exec -ignorestderr iverilog -g2012 -o $compiled {*}[lmap source $sources {file join $root $source}]} output]} {
    fail "iverilog: $output"
}
if {[catch {exec -ignorestderr vvp -n $compiled +model_parameters=[file join $run_folder parameters.txt] \
                +patterns=[file join $run_folder patterns.txt]} output]} {
    fail "vvp: $output"
}
set modelled [model_fit::records $output frame {grad_h grad_v}]
if {[llength $modelled] != [llength $patterns]} {
    fail "the model gave [llength $modelled] frames for [llength $patterns] patterns"
}

# agreement on GRAD - VMID, frame 0 only settles the cell
set pairs {}
puts [format "%-6s %-9s %-7s %10s %10s %10s %10s" frame level ratio model_h cell_h model_v cell_v]
foreach pattern $patterns model $modelled cell $measured {
    lassign $pattern index left right up down settle
    if {$settle} {
        continue
    }
    foreach axis {h v} {
        lappend pairs [list [dict get $model grad_$axis] [dict get $cell grad_$axis]]
    }
    puts [format "%-6d %-9.3g %-7.3g %10.4f %10.4f %10.4f %10.4f" $index [expr {sqrt($left * $right)}] \
              [expr {$right / $left}] [dict get $model grad_h] [dict get $cell grad_h] \
              [dict get $model grad_v] [dict get $cell grad_v]]
}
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
    ripple_sampling_db [expr {20.0 * log10($sampling)}] \
    ripple_phase_deg $phase \
    ripple_holding_db [expr {20.0 * log10($holding)}] \
    edge_hh_mv [expr {1e3 * [dict get $edges 1]}] \
    edge_hl_mv [expr {1e3 * [dict get $edges 2]}] \
    edge_vh_mv [expr {1e3 * [dict get $edges 3]}] \
    edge_vl_mv [expr {1e3 * [dict get $edges 4]}] \
    gain $gain] {
    puts "$name = $value"
}
puts "agreement = [model_fit::agreement $pairs]"
