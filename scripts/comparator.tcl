# trip points and offsets of the four comparator edges from a staircase log

namespace eval comparator {
    variable edges {hh hl vh vl}
}

# step records "step I pair A|B grad_h V grad_v V vmid V vth V hh V hl V vh V vl V fire S"
proc comparator::read_steps {text} {
    set steps {}
    set fields {grad_h grad_v vmid vth hh hl vh vl fire}
    foreach line [split $text \n] {
        if {![regexp {^\s*step\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 22 || [lindex $words 2] ne "pair"
            || ![string is integer -strict [lindex $words 1]]
            || [lindex $words 3] ni {A B}} {
            error "garbled step record: $line"
        }
        set step [dict create index [lindex $words 1] pair [lindex $words 3]]
        foreach {name value} [lrange $words 4 end] expected $fields {
            if {$name ne $expected || ![string is double -strict $value]} {
                error "garbled step record: $line"
            }
            dict set step $name $value
        }
        lappend steps $step
    }
    if {[llength $steps] == 0} {
        error "no step record"
    }
    return $steps
}

# a comparator output read as a decision against half the supply; the band
# between a quarter and three quarters is a latch left undecided
proc comparator::decision {level vdd} {
    if {$level > 0.75 * $vdd} {
        return 1
    }
    if {$level < 0.25 * $vdd} {
        return 0
    }
    error "undecided output at $level V"
}

# distance of a gradient outward from its window edge, and the output that says
# it is outside; pair A walks the upper H and lower V edges, pair B the others
proc comparator::edge_point {step edge} {
    set vmid [dict get $step vmid]
    set vth [dict get $step vth]
    set lower [expr {2.0 * $vmid - $vth}]
    switch -- $edge {
        hh { list A [expr {[dict get $step grad_h] - $vth}] }
        hl { list B [expr {$lower - [dict get $step grad_h]}] }
        vh { list B [expr {[dict get $step grad_v] - $vth}] }
        vl { list A [expr {$lower - [dict get $step grad_v]}] }
        default { error "unknown edge '$edge'" }
    }
}

# midpoint between the farthest step left inside and the nearest step called
# outside; a staircase that never crosses, or crosses more than once, fails
proc comparator::trip {points} {
    set inside {}
    set outside {}
    foreach point $points {
        lassign $point distance decided
        if {$decided} {
            lappend outside $distance
        } else {
            lappend inside $distance
        }
    }
    if {[llength $inside] == 0 || [llength $outside] == 0} {
        error "no trip inside the staircase"
    }
    set last_inside [tcl::mathfunc::max {*}$inside]
    set first_outside [tcl::mathfunc::min {*}$outside]
    if {$last_inside >= $first_outside} {
        error "decisions are not monotonic in the distance"
    }
    return [expr {($last_inside + $first_outside) / 2.0}]
}

# trip of each edge at GRAD, in volts, from one sample's steps
proc comparator::trips {steps vdd {window_ns {}}} {
    variable edges
    if {$vdd <= 0} {
        error "supply must be positive"
    }
    set result [dict create]
    foreach edge $edges {
        set points {}
        foreach step $steps {
            lassign [edge_point $step $edge] pair distance
            if {[dict get $step pair] ne $pair} {
                continue
            }
            if {[llength $window_ns] == 2} {
                set fire [expr {1e9 * [dict get $step fire]}]
                lassign $window_ns from to
                if {$fire < $from || $fire > $to} {
                    error [format "firing edge at %.1f ns outside the fine steps (%s to %s ns), step %s" $fire $from $to [dict get $step index]]
                }
            }
            lappend points [list $distance [decision [dict get $step $edge] $vdd]]
        }
        if {[llength $points] == 0} {
            error "no step for edge $edge"
        }
        dict set result $edge [trip $points]
    }
    return $result
}

# "saliency.gain = G" from the saliency bench's output
proc comparator::read_gain {text} {
    if {![regexp -line {^\s*saliency\.gain\s*=\s*(\S+)\s*$} $text -> gain]
        || ![string is double -strict $gain] || !($gain > 0 && $gain < 1e3)} {
        error "no positive saliency.gain in the bench output"
    }
    return $gain
}

# "saliency.fire_ns = T", the latest rise of FIRE after a strobe in the saliency bench
proc comparator::read_fire {text} {
    if {![regexp -line {^\s*saliency\.fire_ns\s*=\s*(\S+)\s*$} $text -> fire]
        || ![string is double -strict $fire] || !($fire >= 1 && $fire <= 1000)} {
        error "no saliency.fire_ns between 1 and 1000 ns in the bench output"
    }
    return $fire
}
