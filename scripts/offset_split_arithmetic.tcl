# Arithmetic of the offset split

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval offset_split {
    # threshold matching AVT in mV um, from the kit's models_global.spice
    variable avt [dict create \
        sky130_fd_pr__nfet_01v8 3.4 \
        sky130_fd_pr__pfet_01v8 5.9 \
        sky130_fd_pr__nfet_01v8_lvt 5.5 \
        sky130_fd_pr__pfet_01v8_lvt 10.9]
}

# the instance line of DEVICE in a netlist, continuation lines joined
proc offset_split::device_line {text device} {
    set lines [split $text \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[string equal -nocase [lindex [split [string trim $line]] 0] $device]} {
            while {[string match +* [string trim [lindex $lines [expr {$k + 1}]]]]} {
                incr k
                append line " " [string range [string trim [lindex $lines $k]] 1 end]
            }
            return $line
        }
    }
    error "no device $device in the netlist"
}

# model, W and L (um) and m of one MOSFET instance line
proc offset_split::geometry {line} {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
            || ![string match sky130_fd_pr__?fet_01v8* $model]} {
        error "not a MOSFET instance: $line"
    }
    set values [dict create m 1]
    foreach word [lrange $words 6 end] {
        if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key {w l m} {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]
                || [dict get $values $key] <= 0} {
            error "MOSFET without a numeric [string toupper $key]: $line"
        }
    }
    return [list $model [dict get $values w] [dict get $values l] [dict get $values m]]
}

# Threshold sigma in mV of one instance. W is the total over its fingers, which
# share one draw; copies made with m also share one, so m does not enter.
proc offset_split::sigma {model w l} {
    variable avt
    if {![dict exists $avt $model]} {
        error "no AVT for model $model"
    }
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "bad geometry W=$w L=$l"
    }
    return [expr {[dict get $avt $model] / sqrt($w * $l)}]
}

# Puts a source in series with the gate of each device, named vshift_DEVICE and
# at 0 V until the control block alters it. The source goes before the instance
# line, so continuation lines stay with their device.
proc offset_split::insert_shifts {text devices} {
    set lines [split $text \n]
    foreach device $devices {
        set found 0
        for {set k 0} {$k < [llength $lines]} {incr k} {
            set words [regexp -all -inline {\S+} [lindex $lines $k]]
            if {[string equal -nocase [lindex $words 0] $device]} {
                if {[llength $words] < 6} {
                    error "instance $device has no gate on its first line"
                }
                set name [string tolower $device]
                set gate [lindex $words 2]
                set words [lreplace $words 2 2 shift_$name]
                set lines [lreplace $lines $k $k "vshift_$name shift_$name $gate 0" [join $words]]
                incr found
                break
            }
        }
        if {!$found} {
            error "no device $device in the netlist"
        }
    }
    return [join $lines \n]
}

# records printed by the decks as "split key=value ..."
proc offset_split::records {text} {
    set records {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "split *" $line]} {
            continue
        }
        set record [dict create]
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "garbled record: $line"
            }
            dict set record $key $value
        }
        foreach key [dict keys $record] {
            set value [dict get $record $key]
            if {$key ni {block device axis} && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
                error "non-numeric $key in record: $line"
            }
        }
        lappend records $record
    }
    return $records
}

# the one record that matches every key and value given
proc offset_split::pick {records args} {
    set found {}
    foreach record $records {
        set match 1
        foreach {key value} $args {
            if {![dict exists $record $key] || [dict get $record $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend found $record
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] records for $args, expected one"
    }
    return [lindex $found 0]
}

# central difference of a figure over a gate shift of plus and minus STEP
proc offset_split::slope {plus minus step} {
    if {$step <= 0} {
        error "gate shift must be positive"
    }
    return [expr {($plus - $minus) / (2.0 * $step)}]
}

proc offset_split::rss {values} {
    if {[llength $values] == 0} {
        error "root sum of squares of nothing"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# name and value of the largest magnitude in a dict
proc offset_split::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick the worst from"
    }
    set name ""
    set largest -1.0
    dict for {key value} $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set name $key
        }
    }
    return [list $name [dict get $values $name]]
}

# G of one corner, the mean of the two axes that the offset bench prints
# through run_bench.tcl as offset.gain_h and offset.gain_v
proc offset_split::gain {text} {
    set figures [measure::bench_figures $text offset]
    foreach name {gain_h gain_v} {
        if {![dict exists $figures $name]} {
            error "no offset.$name in the offset bench's output"
        }
        if {[dict get $figures $name] <= 0} {
            error "offset.$name is [dict get $figures $name], not a positive gain"
        }
    }
    return [expr {([dict get $figures gain_h] + [dict get $figures gain_v]) / 2.0}]
}
