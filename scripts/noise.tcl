#!/usr/bin/env tclsh
# tclsh scripts/noise.tcl ?-jobs 1|2? ?-out FOLDER? ?CORNER ...?

set here [file dirname [file normalize [info script]]]
source [file join $here project.tcl]
source [file join $here noise_arithmetic.tcl]

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# integration window, four clock periods from the fall of RESET to the fall of INTEGRATE
set window 4e-6
set decks {receptor difference sample_hold comparator}
set lights {1e-10 1e-9}

# figures each deck must print
set wanted [dict create \
    receptor [concat {*}[lmap light $lights {list receptor_pr_v_$light receptor_pd_v_$light \
        shot_density_$light receptor_band_v_$light receptor_band_no_shot_v_$light}]] \
    difference {pair_input_v grad_h_v int_current_a transconductance_s int_capacitance_f pair_band_a} \
    sample_hold {vmid_v held_grad_h_v held_grad_v_v sampled_grad_h_v sampled_hold_v follower_gain
        hold_capacitance_f sampled_band_v follower_band_v} \
    comparator {top_capacitance_f bottom_capacitance_f coupling_capacitance_f plate_v drain_v
        pair_gm_s pair_current_a latch_n_threshold_v latch_p_threshold_v
        top_decision_capacitance_f drain_capacitance_f output_capacitance_f pair_band_a}]

# options
set jobs 2
set folder [file join $project::root build noise]
set corner_names {}
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -glob -- $option {
        -jobs { set argv [lassign $argv jobs] }
        -out { set argv [lassign $argv folder]; set folder [file normalize $folder] }
        -* { fail "unknown option '$option'" }
        default { lappend corner_names $option }
    }
}
if {$jobs ni {1 2}} {
    fail "-jobs is 1 or 2"
}
if {[llength $corner_names] == 0} {
    set corner_names [dict keys [project::corners]]
}

proc deck_text {deck corner} {
    set path [file join $project::root benches noise_$deck.sp]
    if {![file readable $path]} {
        error "missing deck benches/noise_$deck.sp"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [project::compose $text [dict get $corner name] -params [list celsius [dict get $corner temp]]]
}

# runs
if {[catch {
    set commands {}
    set runs {}
    foreach name $corner_names {
        set corner [project::corner $name]
        foreach deck $decks {
            set run_folder [file join $folder $name $deck]
            project::run_folder $run_folder
            set handle [open [file join $run_folder run.sp] w]
            puts $handle [deck_text $deck $corner]
            close $handle
            lappend commands [list sh -c "cd '$run_folder' && exec ngspice -b run.sp > run.log 2>&1"]
            lappend runs [list $name $deck $run_folder]
        }
    }
} message]} {
    fail $message
}
set outputs [project::run_pool $commands $jobs]

set figures [dict create]
set failures {}
set index 0
foreach run $runs {
    lassign $run name deck run_folder
    lassign [dict get $outputs $index] status text
    incr index
    set log [file join $run_folder run.log]
    if {[catch {
        if {$status ne "done"} {
            error "ngspice failed, see $log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        noise::check_log $text $log
        dict set figures $name $deck [noise::figures $text [dict get $wanted $deck]]
    } message]} {
        lappend failures "$deck at $name: $message"
    }
}
if {[llength $failures] > 0} {
    fail [join $failures \n]
}

proc corner_rows {name corner figures} {
    global window lights folder
    set kelvin [expr {[dict get $corner temp] + 273.15}]
    set receptor [dict get $figures receptor]
    set difference [dict get $figures difference]
    set hold [dict get $figures sample_hold]
    set comparator [dict get $figures comparator]
    set base [file join $folder $name]

    # operating points: pair balanced, held gradients at VMID
    if {abs([dict get $difference int_current_a]) > 5e-9} {
        error "pair is off balance, [dict get $difference int_current_a] A into INT"
    }
    foreach axis {h v} {
        if {abs([dict get $hold held_grad_${axis}_v] - [dict get $hold vmid_v]) > 5e-3} {
            error "held GRAD_[string toupper $axis] sits at [dict get $hold held_grad_${axis}_v] V, away from VMID"
        }
    }

    # gain
    set capacitance [dict get $difference int_capacitance_f]
    set gain [expr {[dict get $difference transconductance_s] * $window / $capacitance}]

    set rows {}
    set notes {}

    # photoreceptors, two of them, averaged over the window
    foreach light $lights {
        set shot [dict get $receptor shot_density_$light]
        set expected [expr {sqrt(2 * 1.602176634e-19 * $light)}]
        if {abs($shot - $expected) > 0.01 * $expected} {
            error "shot noise source gives $shot A/rtHz at $light A, not $expected"
        }
        set spectrum [noise::band_checked [file join $base receptor receptor_$light.txt] \
            [dict get $receptor receptor_band_v_$light]]
        set band [noise::band_variance $spectrum]
        set sigma [expr {sqrt([noise::window_variance $spectrum $window])}]
        set label [expr {$light < 5e-10 ? "100 pA" : "1 nA"}]
        lappend rows [list receptor_$light "photoreceptors, $label" PR $sigma [expr {sqrt(2) * $sigma}]]
        dict set notes window_share_$light [expr {$sigma * $sigma / $band}]
        dict set notes receptor_band_$light [expr {sqrt($band)}]
        dict set notes receptor_no_shot_$light [dict get $receptor receptor_band_no_shot_v_$light]
    }

    # difference circuit over the window, and the reset switch
    set spectrum [noise::band_checked [file join $base difference difference.txt] [dict get $difference pair_band_a]]
    set sigma [expr {sqrt([noise::integrator_variance $spectrum $window $capacitance])}]
    lappend rows [list difference "difference pair and mirror" INT $sigma [noise::refer $sigma $gain]]
    set sigma [expr {sqrt([noise::ktc_variance $capacitance $kelvin])}]
    lappend rows [list reset "reset switch, kT/C_int" INT $sigma [noise::refer $sigma $gain]]

    # hold node when the switch opens, then the follower in hold
    set follower_gain [dict get $hold follower_gain]
    set spectrum [noise::band_checked [file join $base sample_hold sampled.txt] [dict get $hold sampled_band_v]]
    set sigma [expr {sqrt([noise::band_variance $spectrum])}]
    lappend rows [list sampled "hold loop, sampled on C_hold" HOLD $sigma [noise::refer [expr {$follower_gain * $sigma}] $gain]]
    dict set notes hold_ktc [expr {sqrt([noise::ktc_variance [dict get $hold hold_capacitance_f] $kelvin])}]
    set spectrum [noise::band_checked [file join $base sample_hold follower.txt] [dict get $hold follower_band_v]]
    set sigma [expr {sqrt([noise::band_variance $spectrum])}]
    lappend rows [list follower "hold follower, in hold" GRAD $sigma [noise::refer $sigma $gain]]

    # comparator: both sides' plates, then the pair until the latch turns on
    set sigma [expr {sqrt(2 * [noise::plate_variance [dict get $comparator top_capacitance_f] \
        [dict get $comparator bottom_capacitance_f] [dict get $comparator coupling_capacitance_f] $kelvin])}]
    lappend rows [list plates "comparator plates, kT/C" GRAD $sigma [noise::refer $sigma $gain]]
    set time [noise::latch_integration_time [dict get $comparator drain_capacitance_f] \
        [dict get $comparator latch_n_threshold_v] [dict get $comparator output_capacitance_f] \
        [dict get $comparator latch_p_threshold_v] [dict get $comparator pair_current_a]]
    set spectrum [noise::band_checked [file join $base comparator pair.txt] [dict get $comparator pair_band_a]]
    set plate_sigma [expr {sqrt([noise::window_variance $spectrum $time]) / [dict get $comparator pair_gm_s]}]
    set sigma [expr {$plate_sigma * [dict get $comparator top_decision_capacitance_f] / [dict get $comparator coupling_capacitance_f]}]
    lappend rows [list pair "comparator pair, to latch" GRAD $sigma [noise::refer $sigma $gain]]
    dict set notes latch_time $time

    return [list $gain $rows $notes]
}

# table
set commit unknown
catch {set commit [exec git -C $project::root rev-parse --short HEAD]}
set dirty ""
catch {
    if {[exec git -C $project::root status --porcelain -- benches scripts xschem spice] ne ""} {
        set dirty " with uncommitted changes"
    }
}
puts "Noise estimate from ngspice .noise at operating points of the schematic netlists, commit $commit$dirty."
puts "Command: tclsh scripts/noise.tcl -jobs $jobs [join $corner_names { }]"
puts "Every figure is one sigma, in uV at its node and in mV referred to the photoreceptor difference."
set failures {}
set lines {}
foreach name $corner_names {
    set corner [project::corner $name]
    if {[catch {corner_rows $name $corner [dict get $figures $name]} result]} {
        lappend failures "$name: $result"
        continue
    }
    lassign $result gain rows notes
    set difference [dict get $figures $name difference]
    puts ""
    puts [format "%s: G = %.3f (%.4g uS x %.0f us / %.4g pF), PR %.3f V at 1 nA" $name $gain \
        [expr {1e6 * [dict get $difference transconductance_s]}] [expr {1e6 * $window}] \
        [expr {1e12 * [dict get $difference int_capacitance_f]}] [dict get $difference pair_input_v]]
    puts [format "  %-34s %-5s %8s %9s" source node uV mV]
    lappend lines [format "%s.gain = %.4f" $name $gain]
    set referred [dict create]
    foreach row $rows {
        lassign $row key label node at_node at_input
        puts [format "  %-34s %-5s %8.1f %9.4f" $label $node [expr {1e6 * $at_node}] [expr {1e3 * $at_input}]]
        dict set referred $key $at_input
        lappend lines [format "%s.%s_uv = %.2f" $name $key [expr {1e6 * $at_node}]]
        lappend lines [format "%s.%s_mv = %.5f" $name $key [expr {1e3 * $at_input}]]
    }

    # two totals, each with the photoreceptors at one light
    foreach light $lights tag {100p 1n} label {"100 pA" "1 nA"} {
        set parts {}
        dict for {key value} $referred {
            if {![string match receptor_* $key] || $key eq "receptor_$light"} {
                lappend parts $value
            }
        }
        set total [noise::rss $parts]
        puts [format "  %-34s %-5s %8s %9.4f  3 sigma %.3f mV" "total, photoreceptors at $label" "" "" \
            [expr {1e3 * $total}] [expr {3e3 * $total}]]
        lappend lines [format "%s.total_%s_mv = %.5f" $name $tag [expr {1e3 * $total}]]
        lappend lines [format "%s.three_sigma_%s_mv = %.4f" $name $tag [expr {3e3 * $total}]]
    }
    puts [format "  receptor over 1 Hz to 1 GHz: %.1f uV at 100 pA (%.1f uV without shot noise), %.1f uV at 1 nA (%.1f uV)" \
        [expr {1e6 * [dict get $notes receptor_band_1e-10]}] [expr {1e6 * [dict get $notes receptor_no_shot_1e-10]}] \
        [expr {1e6 * [dict get $notes receptor_band_1e-9]}] [expr {1e6 * [dict get $notes receptor_no_shot_1e-9]}]]
    puts [format "  share of the receptor's variance left by the window: %.2f at 100 pA, %.2f at 1 nA" \
        [dict get $notes window_share_1e-10] [dict get $notes window_share_1e-9]]
    puts [format "  kT/C_hold alone %.1f uV, comparator pair integrates for %.0f ps" \
        [expr {1e6 * [dict get $notes hold_ktc]}] [expr {1e12 * [dict get $notes latch_time]}]]
}
puts ""
puts [join $lines \n]
if {[llength $failures] > 0} {
    fail [join $failures \n]
}
