# reading the reports and logs of the sequencer's flow

namespace eval flowreport {}

proc flowreport::read_text {path what} {
    if {![file readable $path]} {
        error "missing $what $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Detailed route leaves its report empty when it ends clean. Each violation
# is a "violation type:" line with indented srcs, bbox and comment lines.
proc flowreport::drc_count {path} {
    set text [read_text $path "detailed route report"]
    set count 0
    set boxes 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$boxes != $count} {
                error "$path line $number: violation $count has no bbox"
            }
            incr count
        } elseif {$count > 0 && [regexp {^\s+bbox = \(} $line]} {
            incr boxes
        } elseif {$count > 0 && [regexp {^\s+(srcs|comment):} $line]} {
            continue
        } else {
            error "$path line $number: unparsed line '$line'"
        }
    }
    if {$boxes != $count} {
        error "$path: $count violations but $boxes bbox lines"
    }
    return $count
}

# finite decimal numbers only, since Tcl also takes Inf and NaN for doubles
proc flowreport::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# a number from the one line that a pattern matches
proc flowreport::single_number {text pattern what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    set values {}
    foreach {line value} $matches {
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no $what"
    }
    if {[llength $values] > 1} {
        error "$what given [llength $values] times"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

proc flowreport::single_count {text pattern what} {
    set value [single_number $text $pattern $what]
    if {![regexp {^[0-9]+$} $value]} {
        error "$what '$value' is not a count"
    }
    return $value
}

# "worst slack max X" is setup and "worst slack min Y" is hold
proc flowreport::worst_slacks {text} {
    foreach line [split $text \n] {
        if {[regexp {^worst slack} $line]
            && !([regexp {^worst slack (max|min) (\S+)$} $line -> type value] && [is_number $value])} {
            error "garbled slack line '$line'"
        }
    }
    return [dict create \
        setup [single_number $text {^worst slack max (\S+)$} "setup slack"] \
        hold [single_number $text {^worst slack min (\S+)$} "hold slack"]]
}

proc flowreport::antenna_violations {text} {
    return [single_count $text {^\[INFO ANT-0002\] Found (\S+) net violations\.$} "antenna net count"]
}

# a check that prints "NAME check: passed" or "failed", with its failures
# counted from the tool's messages
proc flowreport::verdict {text name} {
    set verdicts [regexp -all -inline -line -- "^$name check: (passed|failed)" $text]
    if {[llength $verdicts] != 2} {
        error "no single $name check verdict"
    }
    return [lindex $verdicts 1]
}

proc flowreport::placement_failures {text} {
    set verdict [verdict $text placement]
    set failures 0
    foreach {line count} [regexp -all -inline -line -- {^\[WARNING DPL-\d+\] .* check failed \((\d+)\)\.$} $text] {
        incr failures $count
    }
    if {$verdict eq "failed" && $failures == 0} {
        error "placement check failed without a count"
    }
    if {$verdict eq "passed" && $failures > 0} {
        error "placement check passed with $failures failures"
    }
    return $failures
}

proc flowreport::unrouted_nets {text} {
    set verdict [verdict $text routing]
    set nets [regexp -all -line -- {^\[WARNING ODB-0232\] Net .* is not routed\.$} $text]
    if {$verdict eq "failed" && $nets == 0} {
        error "routing check failed without a net"
    }
    if {$verdict eq "passed" && $nets > 0} {
        error "routing check passed with $nets unrouted nets"
    }
    return $nets
}

# A driver whose net reaches only some of its loads in the extracted
# network has an open. Unannotated drivers are single-pin nets (a tie
# cell's unused output, a clock tree's dummy load) or unrouted ones, which
# the routing check counts.
proc flowreport::open_nets {text} {
    return [single_count $text {^Found (\S+) partially unannotated drivers\.$} "partially unannotated driver count"]
}

proc flowreport::logic_cells {text} {
    return [single_count $text {^logic cells (\S+)$} "cell count"]
}

proc flowreport::design_area {text} {
    return [single_number $text {^Design area (\S+) um\^2 } "design area"]
}

# the lowest of corner-value pairs, as {corner value}
proc flowreport::worst {values} {
    if {[llength $values] == 0 || [llength $values] % 2} {
        error "no corner values to pick from"
    }
    set worst {}
    foreach {corner value} $values {
        if {![is_number $value]} {
            error "value '$value' at $corner is not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    return $worst
}
