#!/usr/bin/env tclsh
# tclsh scripts/offset_split.tcl ?-jobs 1|2? ?-out FOLDER? ?-gains FOLDER? ?CORNER ...?

set here [file dirname [file normalize [info script]]]
source [file join $here project.tcl]
source [file join $here offset_split_arithmetic.tcl]

proc fail {message} {
    puts stderr "offset_split: $message"
    exit 1
}

# gate shifts: 2 mV either way for operating points, 4 mV one way for the
# comparator trip, whose search is the costly part
set dc_step 0.002
set edge_step 0.004
set lights {1e-10 1e-9 5e-9}

# search of the trip at GRAD, 8 halvings of plus and minus 6 mV around the edge
set edge_range 0.006
set edge_steps 8

# fine time steps from 15 ns before FIRE rises in a nominal decision
set fine_lead 15e-9

set receptor_devices {XMfb XMamp XMload1 XMload2}
set trim_devices {XMTDIODE XMTREF1 XMTREF2 XMTREF3 XMTREF4}
set difference_devices [dict create \
    h [concat {XMRIGHT XMLEFT XMLOAD XMOUT XMCASA XMCASB} $trim_devices {XMTBITH0 XMTBITH1 XMTBITH2 XMTBITH3}] \
    v [concat {XMUP XMDOWN XMLOAD XMOUT XMCASA XMCASB} $trim_devices {XMTBITV0 XMTBITV1 XMTBITV2 XMTBITV3}]]
set hold_devices {XMINP XMINN XMLOADA XMLOADB XMCOPYA XMCOPYB XMSINKD XMSINK XMFOLLOW}
set comparator_devices {XMI_x XMI_y XMN_p XMN_q XMP_p XMP_q XMR_p XMR_q XMR_op XMR_oq
    XMS_xn XMS_xp XMS_xe XMS_yn XMS_yp XMS_ye XMS_xt XMS_yt}

# options
set jobs 2
set folder [file join $project::root build offset_split]
set gain_folder ""
set corner_names {}
while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -glob -- $option {
        -jobs { set argv [lassign $argv jobs] }
        -out { set argv [lassign $argv folder]; set folder [file normalize $folder] }
        -gains { set argv [lassign $argv gain_folder]; set gain_folder [file normalize $gain_folder] }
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
foreach name $corner_names {
    if {[catch {project::corner $name} message]} {
        fail $message
    }
}

proc read_file {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc netlist {leaf} {
    return [read_file [file join $project::root build xschem $leaf.spice]]
}

# leaf netlists with shift sources, and the geometry of every shifted device
set shifted [dict create \
    photoreceptor $receptor_devices \
    difference [lsort -unique [concat {*}[dict values $difference_devices]]] \
    sample_hold $hold_devices \
    comparator $comparator_devices]
set geometry [dict create]
if {[catch {
    dict for {leaf devices} $shifted {
        set text [netlist $leaf]
        foreach device $devices {
            lassign [offset_split::geometry [offset_split::device_line $text $device]] model w l m
            if {$m != 1} {
                error "$device in $leaf has m=$m, whose copies share one draw"
            }
            dict set geometry $leaf [string tolower $device] \
                [list $model $w $l [offset_split::sigma $model $w $l]]
        }
        dict set texts $leaf [offset_split::insert_shifts $text $devices]
    }
} message]} {
    fail $message
}

proc deck_text {deck name run_folder control params} {
    global texts
    set netlists {}
    foreach leaf [project::leaves] path [project::leaf_netlists] {
        if {[dict exists $texts $leaf]} {
            set path [file join $run_folder $leaf.spice]
            set handle [open $path w]
            puts $handle [dict get $texts $leaf]
            close $handle
        }
        lappend netlists $path
    }
    set text [project::compose [read_file [file join $project::root benches offset_split_$deck.sp]] $name \
        -netlists $netlists -params [list celsius [dict get [project::corner $name] temp] {*}$params]]
    set marker "\n* shift runs\n"
    if {[string first $marker $text] < 0} {
        error "benches/offset_split_$deck.sp has no '* shift runs' line"
    }
    return [string map [list $marker "\n[join $control \n]\n"] $text]
}

# operating points: every receptor device at each light, then each axis with
# its pair, mirror, cascodes, trim and sample-and-hold
proc dc_control {} {
    global lights receptor_devices difference_devices hold_devices dc_step
    set figures {pr=$&v(pr) int=$&i(vint) grad_h=$&v(grad_h) grad_v=$&v(grad_v)}
    set control {}
    set shifts [list [list plus $dc_step] [list minus -$dc_step]]
    foreach light $lights {
        lappend control "alter iph dc = $light" "op" \
            "echo \"split block=receptor device=none axis=none light=$light shift=0 $figures\""
        foreach device $receptor_devices {
            set source v.xreceptor.vshift_[string tolower $device]
            foreach pair $shifts {
                lassign $pair sign value
                lappend control "alter $source dc = $value" "op" \
                    "echo \"split block=receptor device=[string tolower $device] axis=none light=$light shift=$value $figures\""
            }
            lappend control "alter $source dc = 0"
        }
    }
    lappend control "alter iph dc = 1e-9"
    foreach axis {h v} {
        lappend control "let vdd_level = v(vdd)"
        if {$axis eq "h"} {
            lappend control "alter vaxis dc = 0" "alter vsample_h dc = \$&vdd_level" "alter vsample_v dc = 0"
        } else {
            lappend control "alter vaxis dc = \$&vdd_level" "alter vsample_h dc = 0" "alter vsample_v dc = \$&vdd_level"
        }
        lappend control "op" "echo \"split block=difference device=none axis=$axis light=1e-9 shift=0 $figures\""
        foreach {block path devices} [list \
                difference xcore.xdifference [dict get $difference_devices $axis] \
                sample_hold xcore.xhold_$axis $hold_devices] {
            foreach device $devices {
                set source v.$path.vshift_[string tolower $device]
                foreach pair $shifts {
                    lassign $pair sign value
                    lappend control "alter $source dc = $value" "op" \
                        "echo \"split block=$block device=[string tolower $device] axis=$axis light=1e-9 shift=$value $figures\""
                }
                lappend control "alter $source dc = 0"
            }
        }
    }
    return $control
}

# A nominal decision places the fine steps at its FIRE, then a bisection of the
# upper H edge runs for each device, nominal or with one gate shifted. The
# bisection's vectors must live in the const plot, which every later transient
# sees, so fine_start is made there first and the plot set back to it.
proc edge_control {devices} {
    global edge_step edge_range edge_steps fine_lead
    set control [list \
        "let fine_start = 0" \
        "let grad = 1.1 + width" \
        "alter vgrad_h dc = \$&grad" \
        "tran 1n 2.2u 0 20n" \
        "let fire_at = -1" \
        "meas tran fire_at when v(xsaliency.fire)=half rise=1" \
        "if fire_at < 0" \
        "  echo \"error: FIRE of the nominal decision did not rise\"" \
        "end" \
        "let fine_at = fire_at - $fine_lead" \
        "alter @vfine\[pulse\] = \[ 0 1m \$&fine_at 0.5n 0.5n 0.5n 2n 30 \]" \
        "let fine_start = fine_at - 1.3u" \
        "setplot const"]
    set runs {}
    foreach device $devices {
        lappend runs [list $device [expr {$device eq "none" ? 0 : $edge_step}]]
    }
    foreach run $runs {
        lassign $run device value
        set source v.xsaliency.x_hh.vshift_[string tolower $device]
        if {$device ne "none"} {
            lappend control "alter $source dc = $value"
        }
        lappend control \
            "let low = -$edge_range" \
            "let high = $edge_range" \
            "let step = 0" \
            "let fire_first = 1" \
            "let fire_last = 0" \
            "while step < $edge_steps" \
            "  let offset = (low + high) / 2" \
            "  let grad = 1.1 + width + offset" \
            "  alter vgrad_h dc = \$&grad" \
            "  tran 1n 2.2u 0 20n" \
            "  let decision = -1" \
            "  meas tran decision find v(sal) at=2.15u" \
            "  let fire_at = -1" \
            "  meas tran fire_at when v(xsaliency.fire)=half rise=1" \
            "  if decision < 0 | fire_at < 0" \
            "    echo \"error: a measure did not run\"" \
            "  end" \
            "  let fire = fire_at - 1.3u" \
            "  if fire < fire_first" \
            "    let fire_first = fire" \
            "  end" \
            "  if fire > fire_last" \
            "    let fire_last = fire" \
            "  end" \
            "  if decision > half" \
            "    let high = offset" \
            "  else" \
            "    let low = offset" \
            "  end" \
            "  let step = step + 1" \
            "end" \
            "let trip = (low + high) / 2" \
            "echo \"split block=comparator device=[string tolower $device] axis=h light=1e-9 shift=$value trip=\$&trip fire_first=\$&fire_first fire_last=\$&fire_last fine_start=\$&fine_start\""
        if {$device ne "none"} {
            lappend control "alter $source dc = 0"
        }
    }
    return $control
}

proc check_log {text path} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|no such vector|singular|timestep too small|doAnalyses|transient op|source stepping failed} $line]} {
            error "ngspice reported '[string trim $line]', see $path"
        }
    }
}

proc start_deck {name label control params} {
    global folder commands runs
    set run_folder [file join $folder $name $label]
    project::run_folder $run_folder
    set deck [expr {$label eq "dc" ? "dc" : "edge"}]
    set handle [open [file join $run_folder run.sp] w]
    puts $handle [deck_text $deck $name $run_folder $control $params]
    close $handle
    lappend commands [list sh -c "cd '$run_folder' && exec ngspice -b run.sp > run.log 2>&1"]
    lappend runs [list $name $label $run_folder]
}

# records of the decks in RUNS, and the gain of each corner from its offset bench
proc finish_runs {outputs} {
    global runs records gains folder
    set failures {}
    set index 0
    foreach run $runs {
        lassign $run name label run_folder
        lassign [dict get $outputs $index] status text
        incr index
        if {$label eq "gain"} {
            set path [file join $folder $name gain.txt]
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
            if {$status ne "done"} {
                lappend failures "offset bench at $name failed, see $path"
            } elseif {[catch {offset_split::gain $text} gain]} {
                lappend failures "offset bench at $name: $gain, see $path"
            } else {
                dict set gains $name $gain
            }
            continue
        }
        set log [file join $run_folder run.log]
        if {[catch {
            if {$status ne "done"} {
                error "ngspice failed, see $log"
            }
            set text [read_file $log]
            check_log $text $log
            dict lappend records $name {*}[offset_split::records $text]
        } message]} {
            lappend failures "$label at $name: $message"
        }
    }
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
}

# Runs: the offset bench for G and one operating point deck a corner, then two
# halves of the comparator devices, the first half with the nominal trip. The
# edge decks set their window from G. With -gains, G comes from the gain.txt
# of each corner in that folder, which an earlier run left there.
set edge_runs [concat none $comparator_devices]
set half [expr {([llength $edge_runs] + 1) / 2}]
set edge_parts [list [lrange $edge_runs 0 [expr {$half - 1}]] [lrange $edge_runs $half end]]
set gains [dict create]
set records [dict create]
set count 0
set started [clock seconds]

set commands {}
set runs {}
if {[catch {
    foreach name $corner_names {
        file mkdir [file join $folder $name]
        if {$gain_folder eq ""} {
            lappend commands [list [info nameofexecutable] [file join $here run_bench.tcl] \
                -out [file join $folder $name gain] offset $name]
            lappend runs [list $name gain ""]
        } else {
            set gain [offset_split::gain [read_file [file join $gain_folder $name gain.txt]]]
            dict set gains $name $gain
        }
        start_deck $name dc [dc_control] {}
    }
} message]} {
    fail $message
}
finish_runs [project::run_pool $commands $jobs]
incr count [llength $runs]

set commands {}
set runs {}
if {[catch {
    foreach name $corner_names {
        set width [format %.6g [expr {0.020 * [dict get $gains $name]}]]
        set part 0
        foreach devices $edge_parts {
            start_deck $name edge$part [edge_control $devices] [list width $width]
            incr part
        }
    }
} message]} {
    fail $message
}
finish_runs [project::run_pool $commands $jobs]
incr count [llength $runs]

# Per device: slope of the figure that carries the offset, referred to the
# photoreceptor difference, times the device's sigma.
proc split_rows {name records} {
    global geometry gains dc_step edge_step edge_range lights receptor_devices \
        difference_devices hold_devices comparator_devices
    set gain [dict get $gains $name]
    set rows {}

    foreach light $lights {
        foreach device $receptor_devices {
            set device [string tolower $device]
            set plus [offset_split::pick $records block receptor device $device light $light shift $dc_step]
            set minus [offset_split::pick $records block receptor device $device light $light shift -$dc_step]
            set slope [offset_split::slope [dict get $plus pr] [dict get $minus pr] $dc_step]
            lappend rows [list receptor $light $device $slope [dict get $geometry photoreceptor $device]]
        }
    }

    foreach axis {h v} {
        set pair [expr {$axis eq "h" ? "xmright" : "xmup"}]
        set plus [offset_split::pick $records block difference device $pair axis $axis shift $dc_step]
        set minus [offset_split::pick $records block difference device $pair axis $axis shift -$dc_step]
        set transconductance [offset_split::slope [dict get $plus int] [dict get $minus int] $dc_step]
        if {$transconductance == 0} {
            error "no transconductance on the $axis axis"
        }
        foreach device [dict get $difference_devices $axis] {
            set device [string tolower $device]
            set plus [offset_split::pick $records block difference device $device axis $axis shift $dc_step]
            set minus [offset_split::pick $records block difference device $device axis $axis shift -$dc_step]
            set slope [expr {[offset_split::slope [dict get $plus int] [dict get $minus int] $dc_step] / $transconductance}]
            lappend rows [list difference_$axis 1e-9 $device $slope [dict get $geometry difference $device]]
        }
        foreach device $hold_devices {
            set device [string tolower $device]
            set plus [offset_split::pick $records block sample_hold device $device axis $axis shift $dc_step]
            set minus [offset_split::pick $records block sample_hold device $device axis $axis shift -$dc_step]
            set slope [expr {[offset_split::slope [dict get $plus grad_$axis] [dict get $minus grad_$axis] $dc_step] / $gain}]
            lappend rows [list sample_hold_$axis 1e-9 $device $slope [dict get $geometry sample_hold $device]]
        }
    }

    foreach record $records {
        if {[dict get $record block] ne "comparator"} {
            continue
        }
        set start [dict get $record fine_start]
        if {[dict get $record fire_first] < $start + 5e-9 || [dict get $record fire_last] > $start + 40e-9} {
            error "FIRE of the [dict get $record device] runs outside the fine steps"
        }
        if {abs([dict get $record trip]) > 0.97 * $edge_range} {
            error "trip of [dict get $record device] at [dict get $record trip] V, at the end of the search"
        }
    }
    set nominal [dict get [offset_split::pick $records block comparator device none] trip]
    foreach device $comparator_devices {
        set device [string tolower $device]
        set shifted [dict get [offset_split::pick $records block comparator device $device shift $edge_step] trip]
        set slope [expr {($shifted - $nominal) / $edge_step / $gain}]
        lappend rows [list comparator_hh 1e-9 $device $slope [dict get $geometry comparator $device]]
    }
    return [list $rows $nominal]
}

set summary [dict create]
foreach name $corner_names {
    if {[catch {split_rows $name [dict get $records $name]} result]} {
        fail "$name: $result"
    }
    lassign $result rows nominal
    puts [format "\noffset split at %s, schematic, G = %.4f from the offset bench in %s" $name [dict get $gains $name] \
        [file join [expr {$gain_folder eq "" ? $folder : $gain_folder}] $name gain.txt]]
    puts "slope: referred shift per mV at the gate; sigma and referred in mV"
    puts [format "%-14s %-7s %-9s %-28s %6s %6s %8s %9s %9s" \
        block light device model W L sigma slope referred]
    set blocks [dict create]
    set devices [dict create]
    foreach row $rows {
        lassign $row block light device slope shape
        lassign $shape model w l sigma
        set referred [expr {abs($slope) * $sigma}]
        puts [format "%-14s %-7s %-9s %-28s %6.2f %6.2f %8.3f %9.4f %9.4f" \
            $block $light $device $model $w $l $sigma $slope $referred]
        dict lappend blocks "$block $light" $referred
        dict set devices "$block $light" $device $referred
    }
    puts [format "nominal trip of the upper H edge: %+.3f mV at GRAD" [expr {1e3 * $nominal}]]
    puts "\nblock sums, mV sigma referred to the photoreceptor difference"
    dict for {key values} $blocks {
        set sum [offset_split::rss $values]
        dict set summary $name $key $sum
        lassign [offset_split::worst [dict get $devices $key]] largest value
        puts [format "%-24s %.3f  largest %s %.3f" $key $sum $largest $value]
    }
    set receptor [dict get $summary $name "receptor 1e-9"]
    foreach axis {h v} {
        set total [offset_split::rss [list $receptor $receptor \
            [dict get $summary $name "difference_$axis 1e-9"] [dict get $summary $name "sample_hold_$axis 1e-9"]]]
        puts [format "offset_split $name axis=%s receptors=%.3f difference=%.3f sample_hold=%.3f total=%.3f" \
            $axis [expr {sqrt(2) * $receptor}] [dict get $summary $name "difference_$axis 1e-9"] \
            [dict get $summary $name "sample_hold_$axis 1e-9"] $total]
    }
    puts [format "offset_split $name comparator_hh=%.3f" [dict get $summary $name "comparator_hh 1e-9"]]
}
puts "\noffset_split: $count runs in [expr {[clock seconds] - $started}] s on $jobs jobs"
