#!/usr/bin/env tclsh
# tclsh scripts/comparator_offset.tcl ?-samples N? ?-jobs 1|2? ?-out FOLDER?

set here [file dirname [file normalize [info script]]]
source [file join $here project.tcl]
source [file join $here comparator.tcl]
source [file join $here measure.tcl]

proc fail {message} {
    puts stderr "comparator_offset: $message"
    exit 1
}

set corner_name tt_1v80_27C
set samples 30
set jobs 1
set folder [file join $project::root build sim comparator_offset]
foreach {option value} $argv {
    switch -- $option {
        -samples { set samples $value }
        -jobs { set jobs $value }
        -out { set folder [file normalize $value] }
        default { fail "unknown option '$option'" }
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    fail "-samples needs an integer of at least 2"
}
if {$jobs ni {1 2}} {
    fail "-jobs is 1 or 2"
}

# staircase: 27 levels 2 mV apart across each edge, pair A on the upper H and lower
# V edges, pair B on the other two, one level every 5 us
set levels 27
set span 0.026
set pitch 0.002
set period 5e-6

# Each staircase steps in 0.5 ns over 60 ns after each strobe, from 21 ns before
# FIRE rises in the saliency bench of the same corner. A sample whose FIRE falls
# outside 16 ns before to 9 ns after that is refused by comparator::trips rather
# than read.
proc deck {corner_name seed w fire_ns} {
    global levels span pitch period
    set lines [list "* bobgrad comparator offset staircase, seed $seed" ".csparam half={vdd/2}"]
    lappend lines {
vdd vdd 0 {vdd}
iiref vdd iref 100n
xbias iref nbias pbias pbias_pr vdd 0 bias
vvmid vmid_source 0 1.1
rvmid vmid_source vmid 1k
vvth vth_source 0 {1.1+w}
rvth vth_source vth 1k

* each step samples for 2.4 us, holds, tracks for 1 us and strobes, as in cycles 15 and 16
vaxis axis_source 0 {vdd}
vsample sample_source 0 pulse(0 {vdd} 0.1u 2n 2n 2.4u 5u)
vstrobe strobe_source 0 pulse(0 {vdd} 3.5u 2n 2n 1u 5u)
vlow low 0 0
raxis axis_source axis 10k
rsample_h sample_source sample_h 10k
rsample_v sample_source sample_v 10k
rstrobe strobe_source strobe 10k
xdrivers axis low low sample_h sample_v strobe low
+ axis_t axis_b integrate_t integrate_b reset_t reset_b
+ sample_h_t sample_h_b sample_v_t sample_v_b strobe_t strobe_b clear_t clear_b vdd 0 drivers

xhold_h in_h grad_h grad_h sample_h_t sample_h_b nbias pbias vdd 0 sample_hold
xhold_v in_v grad_v grad_v sample_v_t sample_v_b nbias pbias vdd 0 sample_hold
creadout_h grad_h 0 100f
creadout_v grad_v 0 100f
cwire_h grad_h 0 7f
cwire_v grad_v 0 7f
xsaliency grad_h grad_v vmid vth axis_t sample_v_b strobe_t strobe_b clear_t clear_b sal vdd 0 saliency
csal sal 0 20f
    }
    set steps [expr {2 * $levels}]
    foreach axis {h v} {
        set points [list 0 [level A $axis 0 $w]]
        for {set k 0} {$k < $steps} {incr k} {
            set pair [expr {$k < $levels ? "A" : "B"}]
            set start [expr {$k * $period + 50e-9}]
            if {$k > 0} {
                lappend points [format %.7g $start] [level $pair $axis [expr {$k % $levels}] $w 1]
            }
            lappend points [format %.7g [expr {$start + 10e-9}]] [level $pair $axis [expr {$k % $levels}] $w]
        }
        lappend lines "vin_$axis in_${axis}_source 0 pwl([join $points { }])"
        lappend lines "rin_$axis in_${axis}_source in_$axis 10k" "cin_$axis in_$axis 0 1p"
    }
    set fine {}
    set first [expr {round($fire_ns) - 21}]
    for {set t $first} {$t <= $first + 60} {incr t} {
        lappend fine [format %.7g [expr {3.5e-6 + $t * 1e-9}]] 0 [format %.7g [expr {3.5e-6 + ($t + 0.5) * 1e-9}]] 1m
    }
    lappend lines "* unloaded, for 0.5 ns steps over each firing edge"
    lappend lines "vfine fine 0 pwl(0 0 [join $fine { }] 5u 0) r=0"
    lappend lines ".control" \
        "save v(grad_h) v(grad_v) v(vmid) v(vth) v(strobe) v(xsaliency.fire)" \
        "+ v(xsaliency.hh_yes) v(xsaliency.hl_yes) v(xsaliency.vh_yes) v(xsaliency.vl_yes)" \
        "tran 10n [expr {$steps * $period}] 0 100n" \
        "let k = 0" \
        "while k < $steps" \
        "  let r = k + 1" \
        "  meas tran strobe_at when v(strobe)=half rise=\$&r" \
        "  let read_at = strobe_at - 5n" \
        "  let decided_at = strobe_at + 0.5u" \
        "  meas tran gh find v(grad_h) at=\$&read_at" \
        "  meas tran gv find v(grad_v) at=\$&read_at" \
        "  meas tran mid find v(vmid) at=\$&read_at" \
        "  meas tran edge find v(vth) at=\$&read_at" \
        "  meas tran hh find v(xsaliency.hh_yes) at=\$&decided_at" \
        "  meas tran hl find v(xsaliency.hl_yes) at=\$&decided_at" \
        "  meas tran vh find v(xsaliency.vh_yes) at=\$&decided_at" \
        "  meas tran vl find v(xsaliency.vl_yes) at=\$&decided_at" \
        "  meas tran fire_at when v(xsaliency.fire)=half rise=1 td=\$&strobe_at" \
        "  let fire = fire_at - strobe_at" \
        "  if k < $levels" \
        "    echo \"step \$&k pair A grad_h \$&gh grad_v \$&gv vmid \$&mid vth \$&edge hh \$&hh hl \$&hl vh \$&vh vl \$&vl fire \$&fire\"" \
        "  else" \
        "    echo \"step \$&k pair B grad_h \$&gh grad_v \$&gv vmid \$&mid vth \$&edge hh \$&hh hl \$&hl vh \$&vh vl \$&vl fire \$&fire\"" \
        "  end" \
        "  let k = k + 1" \
        "end" \
        ".endc" ".end"
    return [project::compose [join $lines \n] $corner_name -seed $seed -params [list w $w]]
}

# input of one step; with before set, the level of the step that ends here
proc level {pair axis index w {before 0}} {
    global levels span pitch
    if {$before} {
        incr index -1
        if {$index < 0} {
            set index [expr {$levels - 1}]
            set pair [expr {$pair eq "B" ? "A" : "B"}]
        }
    }
    set outward [expr {$w - $span + $index * $pitch}]
    set upper [expr {($pair eq "A") == ($axis eq "h")}]
    return [format %.6f [expr {$upper ? 1.1 + $outward : 1.1 - $outward}]]
}

proc start_run {run_folder text} {
    project::run_folder $run_folder
    set handle [open [file join $run_folder run.sp] w]
    puts $handle $text
    close $handle
    cd $run_folder
    exec sh -c {ngspice -b run.sp > run.log 2>&1; echo $? > status} &
}

proc finish_run {run_folder} {
    set status_file [file join $run_folder status]
    while {![file exists $status_file] || [file size $status_file] == 0} {
        after 2000
    }
    set handle [open $status_file]
    set status [string trim [read $handle]]
    close $handle
    set handle [open [file join $run_folder run.log]]
    set text [read $handle]
    close $handle
    if {$status ne "0"} {
        error "ngspice failed, see $run_folder/run.log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|no such vector|measure.*failed} $line]} {
            error "ngspice reported '$line', see $run_folder/run.log"
        }
    }
    return $text
}

set vdd [dict get [project::corner $corner_name] vdd]
file mkdir $folder

# gain and firing delay of the same corner, from the saliency bench without mismatch
set gain_log [file join $folder gain.txt]
if {[catch {exec [info nameofexecutable] [file join $here run_bench.tcl] -out [file join $folder gain] \
        saliency $corner_name > $gain_log 2>@1} message]} {
    fail "saliency bench for the gain failed: $message"
}
set handle [open $gain_log]
set gain_text [read $handle]
close $handle
if {[catch {comparator::read_gain $gain_text} gain]} {
    fail $gain
}
if {[catch {comparator::read_fire $gain_text} fire_ns]} {
    fail $fire_ns
}
set w [expr {0.02 * $gain}]
set window_ns [list [expr {round($fire_ns) - 16}] [expr {round($fire_ns) + 9}]]
puts [format "gain %.4f from the saliency bench at %s, window %.2f mV at GRAD" $gain $corner_name [expr {1000 * $w}]]
puts [format "FIRE %.1f ns after the strobe in the same bench, accepted from %d to %d ns" $fire_ns {*}$window_ns]

# one deck per seed, at most two at a time
set results [dict create]
set failures {}
set seeds {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend seeds $seed
}
while {[llength $seeds] > 0} {
    set batch [lrange $seeds 0 [expr {$jobs - 1}]]
    set seeds [lrange $seeds $jobs end]
    foreach seed $batch {
        if {[catch {deck $corner_name $seed $w $fire_ns} text]} {
            fail $text
        }
        start_run [file join $folder seed$seed] $text
    }
    foreach seed $batch {
        set run_folder [file join $folder seed$seed]
        if {[catch {
            set text [finish_run $run_folder]
            set trips [comparator::trips [comparator::read_steps $text] $vdd $window_ns]
        } message]} {
            lappend failures "seed $seed: $message"
            puts "seed $seed failed: $message"
            continue
        }
        set line "seed $seed"
        dict for {edge trip} $trips {
            set referred [expr {1000.0 * $trip / $gain}]
            dict lappend results $edge $referred
            append line [format "  %s %+.3f" $edge $referred]
        }
        puts "$line mV"
    }
}

# offsets referred to the photoreceptor difference, positive where an edge trips late
puts "samples = [expr {$samples - [llength $failures]}]"
puts "failed_samples = [llength $failures]"
if {[llength $failures] > 0} {
    fail "[llength $failures] of $samples samples failed"
}
foreach edge $comparator::edges {
    lassign [measure::statistics [dict get $results $edge]] mean sigma
    puts [format "%s_mean_mv = %.3f" $edge $mean]
    puts [format "%s_sigma_mv = %.3f" $edge $sigma]
}
