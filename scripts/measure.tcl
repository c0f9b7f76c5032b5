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

# frame records "frame K expected E sal V fine F", where F is 1 when the frame's
# firing edge fell inside its window of fine time steps
proc measure::read_frames {text} {
    set frames {}
    foreach line [split $text \n] {
        if {![regexp {^\s*frame\s} $line]} {
            continue
        }
        if {![regexp {^\s*frame\s+(\d+)\s+expected\s+([01])\s+sal\s+(\S+)\s+fine\s+([01])\s*$} $line -> index expected level fine]
            || ![finite $level]} {
            error "garbled frame record: $line"
        }
        lappend frames [list $index $expected $level $fine]
    }
    if {[llength $frames] == 0} {
        error "no frame record"
    }
    return $frames
}

# wrong salient bits, with SAL read against half the supply; a frame decided
# outside its fine steps cannot be trusted and counts as wrong too
proc measure::decision_errors {frames vdd} {
    if {$vdd <= 0} {
        error "supply must be positive"
    }
    set errors 0
    set seen {}
    foreach frame $frames {
        lassign $frame index expected level fine
        if {[dict exists $seen $index]} {
            error "frame $index recorded twice"
        }
        dict set seen $index 1
        set decided [expr {$level > $vdd / 2.0 ? 1 : 0}]
        if {$decided != $expected || !$fine} {
            incr errors
        }
    }
    return $errors
}

# linear interpolation in a trace sampled at rising times
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "trace too short or of unequal length"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the trace"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 <= $t0} {
        error "times do not rise at $t0"
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# windows "quiet|hold h|v START END" and "gain = G" from a ripple log, and one run of
# time, GRAD_H, GRAD_V: the worst difference of each held gradient from the quiet
# frame at the same time after its hold edge, in mV referred through the gain
# The quiet frame is compared point by point rather than through its mean, so
# that what every frame does alike (the kick of the comparators when they start
# tracking, the hold pedestal settling) cancels and only the ripple's part stays.
# A gain given as the third argument is used in place of the log's.
proc measure::ripple_shift {text table {given_gain ""}} {
    set windows [dict create quiet,h {} quiet,v {} hold,h {} hold,v {}]
    set gain ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(quiet|hold)\s} $line]} {
            if {![regexp {^\s*(quiet|hold)\s+([hv])\s+(\S+)\s+(\S+)\s*$} $line -> kind axis start end]
                || ![string is double -strict $start] || ![string is double -strict $end]} {
                error "garbled window: $line"
            }
            if {$end <= $start} {
                error "window $start to $end is empty"
            }
            dict lappend windows $kind,$axis [list $start $end]
        } elseif {[regexp {^\s*gain\s*=\s*(\S+)\s*$} $line -> value]} {
            set gain $value
        }
    }
    if {$given_gain ne ""} {
        if {$gain ne ""} {
            error "a gain is given and the log has one too"
        }
        set gain $given_gain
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
        if {[llength [dict get $windows quiet,$axis]] != 1} {
            error "expected one quiet $axis window in the log"
        }
        if {[llength [dict get $windows hold,$axis]] == 0} {
            error "no hold $axis window in the log"
        }
        lassign [lindex [dict get $windows quiet,$axis] 0] quiet_start quiet_end
        set quiet_length [expr {$quiet_end - $quiet_start}]
        set trace [dict get $traces $axis]
        set worst -1.0
        foreach window [dict get $windows hold,$axis] {
            lassign $window start end
            # hold windows may end a step later than the quiet one, no more
            if {$end - $start > 1.01 * $quiet_length} {
                error "hold $axis window $start to $end is longer than the quiet window"
            }
            set found 0
            foreach time $times value $trace {
                if {$time < $start || $time > $end} {
                    continue
                }
                set reference_time [expr {min($quiet_start + ($time - $start), $quiet_end)}]
                set reference [value_at $times $trace $reference_time]
                set worst [expr {max($worst, abs($value - $reference))}]
                set found 1
            }
            if {!$found} {
                error "no sample in window $start to $end"
            }
        }
        lappend result [expr {1000.0 * $worst / $gain}]
    }
    lappend result $gain
    return $result
}

# a number that is neither NaN nor infinite, which Tcl's own test lets through
proc measure::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# figures "BENCH.NAME = VALUE" that the run script printed for one bench
proc measure::bench_figures {text bench} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\.(\w+)\s*=\s*(\S+)\s*$} $line -> prefix name value] || $prefix ne $bench} {
            continue
        }
        if {![finite $value]} {
            error "garbled figure: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figure of bench $bench"
    }
    return $figures
}

# mean, sample sigma, least and largest of a list of numbers
proc measure::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "need at least two values"
    }
    set sum 0.0
    foreach value $values {
        if {![finite $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# raw measures "raw NAME VALUE" that a deck echoes for its post; every name must
# appear exactly once, as a finite number
proc measure::raw {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*raw\s} $line]} {
            continue
        }
        if {![regexp {^\s*raw\s+(\w+)\s+(\S+)\s*$} $line -> name value] || ![finite $value]} {
            error "garbled raw measure: [string trim $line]"
        }
        if {[dict exists $values $name]} {
            error "raw measure $name printed twice"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "missing raw measure $name"
        }
    }
    return $values
}

# the count "expect NAME COUNT" that a deck prints before its records, so that a
# log cut short of them fails
proc measure::expected {text name} {
    set count ""
    foreach line [split $text \n] {
        if {![regexp "^\\s*expect\\s+$name\\M" $line]} {
            continue
        }
        if {![regexp "^\\s*expect\\s+$name\\s+(\\d+)\\s*\$" $line -> value]} {
            error "garbled count: [string trim $line]"
        }
        if {$count ne ""} {
            error "count of $name printed twice"
        }
        set count $value
    }
    if {$count eq ""} {
        error "the log gives no expected count of $name"
    }
    return $count
}

# fails unless FOUND records of NAME match the count that the log expects
proc measure::check_count {text name found} {
    set count [expected $text $name]
    if {$found != $count} {
        error "$found $name in the log, expected $count"
    }
    return $count
}

# records "WORD INDEX NAME VALUE ..." as dicts with their index, in log order;
# each must carry every name, as a finite number, and no index may repeat
proc measure::records {text word names} {
    set found {}
    set seen [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $word} {
            continue
        }
        set index [lindex $fields 1]
        set pairs [lrange $fields 2 end]
        if {![string is integer -strict $index] || [llength $pairs] % 2 != 0} {
            error "garbled $word record: [string trim $line]"
        }
        if {[dict exists $seen $index]} {
            error "$word $index recorded twice"
        }
        dict set seen $index 1
        set record [dict create index $index]
        foreach {name value} $pairs {
            if {![finite $value]} {
                error "garbled $word record: [string trim $line]"
            }
            dict set record $name $value
        }
        foreach name $names {
            if {![dict exists $record $name]} {
                error "$word $index has no $name"
            }
        }
        lappend found $record
    }
    return $found
}

# sample phases "sample phase DEGREES": the count that the log expects, spread
# evenly over the sine's period within a tolerance in degrees
proc measure::sample_phases {text tolerance} {
    set phases {}
    foreach line [split $text \n] {
        if {![regexp {^\s*sample\s+phase\M} $line]} {
            continue
        }
        if {![regexp {^\s*sample\s+phase\s+(\S+)\s*$} $line -> phase] || ![finite $phase]
            || $phase < 0 || $phase >= 360} {
            error "garbled sample phase: [string trim $line]"
        }
        lappend phases $phase
    }
    set count [check_count $text windows [llength $phases]]
    set spacing [expr {360.0 / $count}]
    set sorted [lsort -real $phases]
    foreach phase $sorted next [concat [lrange $sorted 1 end] [expr {[lindex $sorted 0] + 360.0}]] {
        if {abs($next - $phase - $spacing) > $tolerance} {
            error [format "sample phases %.2f and %.2f degrees are not %.2f degrees apart" $phase $next $spacing]
        }
    }
    return $phases
}

# the text of run.log in a run folder
proc measure::run_log {folder} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "missing $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}
