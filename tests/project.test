package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts project.tcl]
set cases [file join $root tests cases]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Empty files stand in for the kit, so that every include the models name can be
# checked. Only tt and fs with low passives are there.
set kit_root [makeDirectory kit]
set real_kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ::env(PDK_ROOT) $kit_root
foreach name {tt_1v80_27C fs_1v62_70C_rclow} {
    foreach line [project::model_lines [project::corner $name] 3] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            file mkdir [file dirname $path]
            close [open $path w]
        }
    }
}
set kit [file join $kit_root sky130A libs.tech combined]
set leaf [file join $cases compose_leaf.spice]

# the models lines of a corner, as the kit stand-in names them
proc models {process res cap rescap} {
    set lines [list \
        ".param mc_mm_switch=0 mc_pr_switch=0" \
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        ".include KIT/continuous/parameters_fet_$process.spice" \
        ".include KIT/continuous/parameters_res_$res.spice" \
        ".include KIT/continuous/parameters_cap_$cap.spice"]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend lines ".include KIT/continuous/models_$part.spice"
    }
    lappend lines ".include KIT/corners/$process.spice" ".include KIT/corners/$process/specialized_cells.spice" \
        ".include KIT/rescap/$rescap.spice" ".include KIT/rescap/${rescap}__lin.spice"
    return $lines
}

proc body {} {
    return [list \
        ".include LEAF" \
        ".param ratio=2" \
        "* from ROOT/tests/cases/compose_part.inc" \
        "rtop vdd mid {ratio*1k}" \
        "rbottom mid 0 1k" \
        "" \
        "vdd vdd 0 {vdd}" \
        ".end" \
        ""]
}

proc expected {lines} {
    return [string map [list KIT $::kit LEAF $::leaf ROOT $::root] [join $lines \n]]
}

# known decks
test compose-locked "a locked corner: title, models, temperature, leaf, body, supply, overrides in order" -body {
    set deck [project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] \
        -params {iph 1e-10 temp 40 ratio 3}]
    expr {$deck eq [expected [list "* compose case: a divider with its part from an include, tt_1v80_27C" \
        {*}[models tt nom nom res_typical__cap_typical] ".temp 27" {*}[body] \
        ".param vdd=1.80" ".param iph=1e-10" ".temp 40" ".param ratio=3"]] ? "ok" : $deck}
} -result ok

test compose-crossing "a crossing with low passives gets its own process, passives, supply and temperature" -body {
    set deck [project::compose [case compose_deck.sp] fs_1v62_70C_rclow -netlists [list $leaf]]
    expr {$deck eq [expected [list "* compose case: a divider with its part from an include, fs_1v62_70C_rclow" \
        {*}[models fs low low res_low__cap_low] ".temp 70" {*}[body] ".param vdd=1.62"]] ? "ok" : $deck}
} -result ok

test compose-seed "a seed turns the kit's mismatch on and seeds it, once" -body {
    set lines [split [project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -seed 7] \n]
    list [lsearch -all -inline $lines {.param mc_mm_switch=*}] [lsearch -all -inline $lines {.option seed=*}]
} -result {{{.param mc_mm_switch=1 mc_pr_switch=0}} {{.option seed=7}}}

test compose-seed-garbled "a seed that is not a positive integer fails" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -seed 0
} -returnCodes error -result {seed '0' is not a positive integer}

test compose-leaves "by default the leaves come from build/xschem in the library's order" -body {
    lmap path [project::leaf_netlists] {string range $path [string length $root/] end}
} -result {build/xschem/photoreceptor.spice build/xschem/bias.spice build/xschem/difference.spice build/xschem/sample_hold.spice build/xschem/comparator.spice build/xschem/saliency.spice build/xschem/drivers.spice}

# what must fail
test compose-missing-netlist "a netlist that is not there fails" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf [file join $cases nosuch.spice]]
} -returnCodes error -result "missing netlist [file join $cases nosuch.spice]"

test compose-missing-include "a project include that is not there fails" -body {
    project::compose [case compose_missing.sp] tt_1v80_27C -netlists [list $leaf]
} -returnCodes error -result "missing include [file join $cases compose_nosuch.inc]"

test compose-missing-kit-include "a process the kit does not hold fails on its first include" -body {
    project::compose [case compose_deck.sp] sf_1v62_70C -netlists [list $leaf]
} -returnCodes error -result "missing include $kit/continuous/parameters_fet_sf.spice"

test compose-unknown-corner "a corner of a kit that is not here fails" -body {
    project::compose [case compose_deck.sp] nokit -netlists [list $leaf]
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test compose-override-odd "overrides that are not pairs fail" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -params {iph 1e-10 ratio}
} -returnCodes error -match glob -result {overrides *not pairs*}

test compose-override-garbled "a name or value that ngspice would misread fails" -body {
    lmap params {{1iph 1e-10} {iph {1e-10 2}} {iph a=b} {i.ph 1} {iph {}}} {
        catch {project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -params $params} message
        string match {garbled override*} $message
    }
} -result {1 1 1 1 1}

test compose-override-temp "a temperature that is not a number, or below absolute zero, fails" -body {
    lmap value {hot nan -300} {
        catch {project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -params [list temp $value]} message
        set message
    }
} -result {{temp 'hot' is not a temperature in Celsius} {temp 'nan' is not a temperature in Celsius} {temp '-300' is not a temperature in Celsius}}

test compose-override-seed "a seed among the parameters fails" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -params {seed 3}
} -returnCodes error -result {a seed goes through -seed, not as a parameter}

test compose-no-title "a deck whose first line is empty fails, since ngspice takes it as the title" -body {
    project::compose "\n[case compose_deck.sp]" tt_1v80_27C -netlists [list $leaf]
} -returnCodes error -result {deck without a title line}

test compose-spice-options "ngspice options go in one line after the models" -body {
    set deck [project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -options "xmu=0.45 klu"]
    expr {$deck eq [expected [list "* compose case: a divider with its part from an include, tt_1v80_27C" \
        {*}[models tt nom nom res_typical__cap_typical] ".option xmu=0.45 klu" ".temp 27" {*}[body] \
        ".param vdd=1.80"]] ? "ok" : $deck}
} -result ok

test compose-spice-options-lines "options that span lines fail" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf] -options "xmu=0.45\n.param x=1"
} -returnCodes error -match glob -result {options * span more than one line}

test spice-options-config "the sign-off configuration's options are read" -body {
    project::spice_options
} -match glob -result {*xmu=*}

test compose-option "an unknown option fails" -body {
    project::compose [case compose_deck.sp] tt_1v80_27C -leaves [list $leaf]
} -returnCodes error -match glob -result {unknown option '-leaves'*}

test compose-no-kit "without the kit it fails" -body {
    set ::env(PDK_ROOT) [file join $kit_root nosuch]
    set status [catch {project::compose [case compose_deck.sp] tt_1v80_27C -netlists [list $leaf]} message]
    set ::env(PDK_ROOT) $kit_root
    list $status $message
} -result {1 {PDK_ROOT does not hold sky130A}}

test run-folder "a run folder starts empty with one thread for ngspice" -body {
    set folder [makeDirectory run]
    close [open [file join $folder old.log] w]
    project::run_folder $folder
    set handle [open [file join $folder .spiceinit]]
    set init [read $handle]
    close $handle
    list [glob -nocomplain -tails -directory $folder *] [string match "*set num_threads=1*" $init]
} -result {{} 1}

test run-folder-init "a run folder takes the configuration's start-up lines once each" -body {
    set folder [makeDirectory run_init]
    project::run_folder $folder
    set handle [open [file join $folder .spiceinit]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    list [llength [lsearch -all $lines "set num_threads=1"]] [expr {[llength [project::spice_init]] > 0}] \
        [expr {[lsearch -exact $lines [lindex [project::spice_init] end]] >= 0}]
} -result {1 1 1}

if {$real_kit ne ""} {
    set ::env(PDK_ROOT) $real_kit
}
cleanupTests
