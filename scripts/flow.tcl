# the sequencer through the stock OpenROAD flow, then its own timing and checks

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# tools and kit
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file readable $makefile]} {
    fail "no Makefile in $env(FLOW_HOME)"
}
set rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]

# Yosys's abc can hang with a long TMPDIR.
set env(TMPDIR) /tmp

# Under make flow, the project's own make variables would reach the flow's.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

set work [file join $root build flow]
set variables [list -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
set results [file join $work results sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
set own [file join $work signoff]

# The flow does not follow changes of config.mk, so every run starts afresh.
file delete -force $work
file mkdir $own

# flow
set started [clock seconds]
if {[catch {exec make {*}$variables >& [file join $work make.log]}]} {
    fail "the flow stopped, see [file join $work make.log]"
}
set flow_seconds [expr {[clock seconds] - $started}]
foreach file {6_final.odb 6_final.gds} {
    if {![file exists [file join $results $file]]} {
        fail "the flow left no $file"
    }
}

# corner views, as the flow read them
set corners {}
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {[catch {exec make -s {*}$variables print-$name} printed]
        || ![regexp -line "^$name: (\\S+)$" $printed -> liberty]
        || ![file readable $liberty]} {
        fail "no single readable Liberty file in $name"
    }
    dict set corners $corner liberty $liberty
}
dict set corners slow rc [file join $rules rules.openrcx.sky130A.max.calibre]
dict set corners fast rc [file join $rules rules.openrcx.sky130A.min.calibre]

proc run_openroad {script log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    if {[catch {exec openroad -exit -no_splash -threads 2 $script >& $log}]} {
        fail "$script stopped, see $log"
    }
    return [flowreport::read_text $log "log"]
}

# timing, one corner at a time
set setup {}
set hold {}
foreach corner {slow fast} {
    set log [file join $own timing_$corner.log]
    set text [run_openroad flow/timing.tcl $log [list \
        FLOW_CORNER $corner \
        FLOW_LIBERTY [dict get $corners $corner liberty] \
        FLOW_RC_RULES [dict get $corners $corner rc] \
        FLOW_ODB [file join $results 6_final.odb] \
        FLOW_SDC [file join $root flow constraint.sdc] \
        FLOW_SPEF [file join $own $corner.spef]]]
    if {[catch {flowreport::worst_slacks $text} slacks]} {
        fail "$log: $slacks"
    }
    lappend setup $corner [dict get $slacks setup]
    lappend hold $corner [dict get $slacks hold]
}

# checks
set log [file join $own checks.log]
set text [run_openroad flow/checks.tcl $log [list \
    FLOW_LIBERTY [dict get $corners slow liberty] \
    FLOW_RC_RULES [file join $rules rules.openrcx.sky130A.nom.calibre] \
    FLOW_ODB [file join $results 6_final.odb] \
    FLOW_SPEF [file join $own nominal.spef] \
    FLOW_REPORTS $own]]
if {[catch {
    set parts [list \
        drc_violations [flowreport::drc_count [file join $reports 5_route_drc.rpt]] \
        antenna_violations [flowreport::antenna_violations $text] \
        unrouted_nets [flowreport::unrouted_nets $text] \
        open_nets [flowreport::open_nets $text] \
        placement_failures [flowreport::placement_failures $text]]
    set cells [flowreport::logic_cells $text]
    set area [flowreport::design_area $text]
} message]} {
    fail $message
}

# figures
puts "flow wall time: $flow_seconds s (see [file join $work make.log])"
puts "cells = $cells"
puts "area_um2 = $area"
set violations 0
foreach {name count} $parts {
    puts "$name = $count"
    incr violations $count
}
foreach {corner value} $setup {
    puts "setup_slack_${corner}_ns = $value"
}
foreach {corner value} $hold {
    puts "hold_slack_${corner}_ns = $value"
}
puts "violations = $violations"
puts "setup_slack_ns = [lindex [flowreport::worst $setup] 1]"
puts "hold_slack_ns = [lindex [flowreport::worst $hold] 1]"
