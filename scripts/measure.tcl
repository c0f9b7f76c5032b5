# measurements on bench output

namespace eval measure {}

# rows of numbers from an ngspice wrdata file
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "empty table $path"
    }
    return $rows
}

# frame records "frame K expected E sal V"
proc measure::read_frames {text} {
    set frames {}
    foreach line [split $text \n] {
        if {![regexp {^\s*frame\s} $line]} {
            continue
        }
        if {![regexp {^\s*frame\s+(\d+)\s+expected\s+([01])\s+sal\s+(\S+)\s*$} $line -> index expected level]
            || ![string is double -strict $level]} {
            error "garbled frame record: $line"
        }
        lappend frames [list $index $expected $level]
    }
    if {[llength $frames] == 0} {
        error "no frame record"
    }
    return $frames
}

# wrong salient bits, with SAL read against half the supply
proc measure::decision_errors {frames vdd} {
    if {$vdd <= 0} {
        error "supply must be positive"
    }
    set errors 0
    set seen {}
    foreach frame $frames {
        lassign $frame index expected level
        if {[dict exists $seen $index]} {
            error "frame $index recorded twice"
        }
        dict set seen $index 1
        set decided [expr {$level > $vdd / 2.0 ? 1 : 0}]
        if {$decided != $expected} {
            incr errors
        }
    }
    return $errors
}

# largest |a - b| inside any window; both traces on one time grid
proc measure::worst_deviation {times first second windows} {
    set count [llength $times]
    if {$count == 0 || [llength $first] != $count || [llength $second] != $count} {
        error "traces differ in length"
    }
    if {[llength $windows] == 0} {
        error "no window"
    }
    set worst -1.0
    foreach window $windows {
        lassign $window start end
        if {$end <= $start} {
            error "window $start to $end is empty"
        }
        set found 0
        foreach time $times a $first b $second {
            if {$time >= $start && $time <= $end} {
                set found 1
                set deviation [expr {abs($a - $b)}]
                if {$deviation > $worst} {
                    set worst $deviation
                }
            }
        }
        if {!$found} {
            error "no sample in window $start to $end"
        }
    }
    return $worst
}

# windows "quiet|hold h|v START END" and "gain = G" from a ripple log, and one run of
# time, GRAD_H, GRAD_V: the worst distance of each held gradient from its mean over
# the quiet window, in mV referred through the gain
proc measure::ripple_shift {text table} {
    set windows [dict create quiet,h {} quiet,v {} hold,h {} hold,v {}]
    set gain ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(quiet|hold)\s} $line]} {
            if {![regexp {^\s*(quiet|hold)\s+([hv])\s+(\S+)\s+(\S+)\s*$} $line -> kind axis start end]
                || ![string is double -strict $start] || ![string is double -strict $end]} {
                error "garbled window: $line"
            }
            dict lappend windows $kind,$axis [list $start $end]
        } elseif {[regexp {^\s*gain\s*=\s*(\S+)\s*$} $line -> value]} {
            set gain $value
        }
    }
    if {$gain eq "" || ![string is double -strict $gain] || $gain <= 0} {
        error "no positive gain in the log"
    }
    set times {}
    set traces [dict create h {} v {}]
    foreach row $table {
        if {[llength $row] != 3} {
            error "expected time and two gradients in each row"
        }
        lassign $row time value_h value_v
        lappend times $time
        dict lappend traces h $value_h
        dict lappend traces v $value_v
    }
    set result {}
    foreach axis {h v} {
        foreach kind {quiet hold} {
            if {[llength [dict get $windows $kind,$axis]] == 0} {
                error "no $kind $axis window in the log"
            }
        }
        set trace [dict get $traces $axis]
        set sum 0.0
        set count 0
        foreach window [dict get $windows quiet,$axis] {
            lassign $window start end
            foreach time $times value $trace {
                if {$time >= $start && $time <= $end} {
                    set sum [expr {$sum + $value}]
                    incr count
                }
            }
        }
        if {$count == 0} {
            error "no sample in the quiet $axis window"
        }
        set reference [lrepeat [llength $times] [expr {$sum / $count}]]
        set worst [worst_deviation $times $trace $reference [dict get $windows hold,$axis]]
        lappend result [expr {1000.0 * $worst / $gain}]
    }
    lappend result $gain
    return $result
}
