# bobgrad project settings read from the sign-off configuration

namespace eval project {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# tables of [[name]] blocks
proc project::toml_blocks {path section} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set blocks {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$name eq $section}]
            set current {}
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "unparsed line in $path: $line"
        }
        regsub {\s+#.*$} $value {} value
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

proc project::corners {} {
    variable root
    set corners [dict create]
    foreach block [toml_blocks [file join $root signoff bobgrad.limits.toml] corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $block $key]} {
                error "corner without $key in the limits file"
            }
        }
        dict set corners [dict get $block name] $block
    }
    if {[dict size $corners] == 0} {
        error "no corner in the limits file"
    }
    return $corners
}

proc project::benches {} {
    variable root
    set benches [dict create]
    foreach block [toml_blocks [file join $root signoff bobgrad.toml] bench] {
        dict set benches [dict get $block name] $block
    }
    return $benches
}

proc project::leaves {} {
    variable root
    foreach block [toml_blocks [file join $root signoff bobgrad.toml] library] {
        if {[dict exists $block cells] && [regexp {^\[(.*)\]$} [dict get $block cells] -> list]} {
            return [lmap cell [split $list ,] {string trim $cell {" }}]
        }
    }
    error "no library cells in signoff/bobgrad.toml"
}

# the ngspice options that the sign-off configuration gives every simulation
proc project::spice_options {} {
    variable root
    foreach block [toml_blocks [file join $root signoff bobgrad.toml] spice] {
        if {[dict exists $block options]} {
            return [dict get $block options]
        }
    }
    return ""
}

# the ngspice start-up lines that the sign-off configuration gives every run
proc project::spice_init {} {
    variable root
    foreach block [toml_blocks [file join $root signoff bobgrad.toml] spice] {
        if {[dict exists $block init]} {
            set value [dict get $block init]
            if {![regexp {^\[(.*)\]$} $value -> inner]} {
                error "spice init '$value' is not a list"
            }
            return [lmap {whole line} [regexp -all -inline {"([^"]*)"} $inner] {set line}]
        }
    }
    return {}
}

# a locked corner, or a crossing of the ranges named PROCESS_1V62_70C with an
# optional _rclow or _rchigh for the passives, e.g. fs_1v62_0C or ss_1v62_70C_rclow
proc project::corner {name} {
    set corners [corners]
    if {[dict exists $corners $name]} {
        return [dict get $corners $name]
    }
    if {![regexp {^(tt|ss|ff|sf|fs)_(\d)v(\d\d)_(-?\d+)C(?:_rc(low|high))?$} $name -> process volts hundredths temp rc]} {
        error "unknown corner '$name' (corners: [dict keys $corners], or a crossing such as fs_1v62_0C)"
    }
    set vdd [expr {$volts + $hundredths / 100.0}]
    if {$vdd < 1.62 || $vdd > 1.98 || $temp < 0 || $temp > 70} {
        error "corner '$name' lies outside 1.62 to 1.98 V and 0 to 70 C"
    }
    set corner [dict create name $name process $process vdd $vdd temp $temp]
    if {$rc ne ""} {
        dict set corner res $rc
        dict set corner cap $rc
    }
    return $corner
}

# kit model files of one corner
proc project::model_lines {corner {seed ""}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res nom
    set cap nom
    set rescap typical
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        set rescap ${res}
    }
    # a seed turns on the kit's mismatch, drawn afresh for each device
    set mismatch 0
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "seed '$seed' is not a positive integer"
        }
        set mismatch 1
    }
    set lines [list \
        ".param mc_mm_switch=$mismatch mc_pr_switch=0" \
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_$res.spice" \
        ".include $kit/continuous/parameters_cap_$cap.spice"]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include $kit/continuous/models_$part.spice"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    if {$rescap eq "typical"} {
        lappend lines ".include $kit/rescap/res_typical__cap_typical.spice"
        lappend lines ".include $kit/rescap/res_typical__cap_typical__lin.spice"
    } else {
        lappend lines ".include $kit/rescap/res_${res}__cap_${cap}.spice"
        lappend lines ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    }
    if {$mismatch} {
        lappend lines ".option seed=$seed"
    }
    return $lines
}

# project includes inlined, with $ROOT set, as signoff does
proc project::expand {text {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep"
    }
    variable root
    set text [string map [list {$ROOT} $root] $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
            && [string match $root/* $path]} {
            if {![file readable $path]} {
                error "missing include $path"
            }
            set handle [open $path]
            set inner [read $handle]
            close $handle
            if {$path eq "$root/spice/core.spice"} {
                set inner [core_wires $inner]
            }
            lappend lines "* from $path" [expand $inner [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# netlists of the library's leaves as xschem writes them
proc project::leaf_netlists {} {
    variable root
    return [lmap leaf [leaves] {file join $root build xschem $leaf.spice}]
}

# Whole deck of one run from a deck's text: its title with the corner, the kit's
# models, .temp, the leaf netlists, the body with the project's includes inlined,
# the supply, then the overrides in their order. An override named temp becomes
# a .temp line; a seed goes through -seed, which turns on the kit's mismatch.
#   project::compose TEXT CORNER ?-seed N? ?-params {NAME VALUE ...}? ?-netlists {PATH ...}? ?-options TEXT?
proc project::compose {text corner_name args} {
    variable root
    set seed ""
    set params {}
    set netlists [leaf_netlists]
    set options ""
    if {[llength $args] % 2} {
        error "option [lindex $args end] needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -seed { set seed $value }
            -params { set params $value }
            -netlists { set netlists $value }
            -options { set options $value }
            default { error "unknown option '$option' (options: -seed -params -netlists -options)" }
        }
    }

    # corner and kit
    set corner [corner $corner_name]
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
        error "PDK_ROOT does not hold sky130A"
    }
    set models [model_lines $corner $seed]
    foreach line $models {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && ![file readable $path]} {
            error "missing include $path"
        }
    }

    # leaves
    set includes {}
    foreach path $netlists {
        if {![file readable $path]} {
            if {[string match $root/build/xschem/* $path]} {
                error "missing netlist [string range $path [string length $root/] end] (run make netlists)"
            }
            error "missing netlist $path"
        }
        lappend includes ".include $path"
    }

    # overrides
    if {[llength $params] % 2} {
        error "overrides '$params' are not pairs of name and value"
    }
    set overrides {}
    foreach {name value} $params {
        if {![regexp {^[A-Za-z_]\w*$} $name] || ![regexp {^[^\s=]+$} $value]} {
            error "garbled override '$name=$value'"
        }
        if {$name eq "seed"} {
            error "a seed goes through -seed, not as a parameter"
        }
        if {$name eq "temp"} {
            if {![string is double -strict $value] || !($value >= -273.15 && $value <= 1000)} {
                error "temp '$value' is not a temperature in Celsius"
            }
            lappend overrides ".temp $value"
        } else {
            lappend overrides ".param $name=$value"
        }
    }

    set body [split $text \n]
    if {[string trim [lindex $body 0]] eq ""} {
        error "deck without a title line"
    }
    set lines [list "[lindex $body 0], $corner_name"]
    lappend lines {*}$models
    if {$options ne ""} {
        if {[string first \n $options] >= 0} {
            error "options '$options' span more than one line"
        }
        lappend lines ".option $options"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines {*}$includes
    lappend lines [expand [join [lrange $body 1 end] \n]]
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines {*}$overrides
    return [join $lines \n]
}

# a fresh run folder with the settings that every ngspice run here takes
proc project::run_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    set lines [list "set num_threads=1" "set ngbehavior=hsa"]
    foreach line [spice_init] {
        if {$line ni $lines} {
            lappend lines $line
        }
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# the schematic of the core carries its estimated wire loads, which the drawn
# core gets from extraction instead
proc project::core_wires {text} {
    variable root
    set path [file join $root spice core_wires.inc]
    if {![file readable $path]} {
        error "missing $path"
    }
    set handle [open $path]
    set wires [read $handle]
    close $handle
    set count [regsub -line {^\.ends core\s*$} $text "$wires\n.ends core" text]
    if {$count != 1} {
        error "spice/core.spice has no single '.ends core'"
    }
    return $text
}

# figures printed as "name = number"
proc project::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# a leading "-jobs N" of a script's arguments: returns N, or the default, and the rest
proc project::jobs_option {arguments default} {
    if {[lindex $arguments 0] ne "-jobs"} {
        return [list $default $arguments]
    }
    set jobs [lindex $arguments 1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs needs a positive count"
    }
    return [list $jobs [lrange $arguments 2 end]]
}

# Runs commands through a pool of pipes, at most JOBS at once. Once the pool is
# full the oldest run is read to its end before the next one starts. Returns a
# dict from each command's index to {done|failed TEXT}.
proc project::run_pool {commands jobs} {
    set running {}
    set outputs [dict create]
    set index 0
    foreach command $commands {
        if {[llength $running] >= $jobs} {
            set running [lassign $running entry]
            dict set outputs {*}[finish_pipe $entry]
        }
        lappend running [list $index [open "|$command 2>@1" r]]
        incr index
    }
    foreach entry $running {
        dict set outputs {*}[finish_pipe $entry]
    }
    return $outputs
}

proc project::finish_pipe {entry} {
    lassign $entry index channel
    set text [read $channel]
    if {[catch {close $channel} message]} {
        return [list $index [list failed "$text\n$message"]]
    }
    return [list $index [list done $text]]
}
