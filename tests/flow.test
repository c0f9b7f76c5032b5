package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts flow_reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory flow_scratch]

proc case {name} {
    return [flowreport::read_text [file join $::cases $name] "case"]
}

# detailed route report
test drc-known "three violations are counted" -body {
    flowreport::drc_count [file join $cases flow_drc.rpt]
} -result 3

test drc-empty "an empty report is a clean route" -body {
    set path [file join $scratch empty_drc.rpt]
    close [open $path w]
    flowreport::drc_count $path
} -result 0

test drc-missing "a missing report fails" -body {
    flowreport::drc_count [file join $cases none.rpt]
} -returnCodes error -match glob -result {missing detailed route report*}

test drc-no-bbox "a violation without its box fails" -body {
    flowreport::drc_count [file join $cases flow_drc_no_bbox.rpt]
} -returnCodes error -match glob -result {*violation 2 has no bbox}

test drc-garbled "an unknown line fails" -body {
    flowreport::drc_count [file join $cases flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 4: unparsed line 'Total violations: 1'}

# slack lines
test slack-known "max is setup and min is hold" -body {
    set slacks [flowreport::worst_slacks [case flow_timing.log]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {9.2748 0.6166}

test slack-negative "a negative slack keeps its sign, in either line order" -body {
    set slacks [flowreport::worst_slacks [case flow_timing_negative.log]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {1.5e-1 -0.0420}

test slack-infinite "an infinite slack fails" -body {
    flowreport::worst_slacks [case flow_timing_inf.log]
} -returnCodes error -result {garbled slack line 'worst slack max INF'}

test slack-no-hold "a missing hold line fails" -body {
    flowreport::worst_slacks "corner slow\nworst slack max 9.2748\n"
} -returnCodes error -result {no hold slack}

test slack-twice "a slack given twice fails" -body {
    flowreport::worst_slacks "worst slack max 9.2\nworst slack min 0.6\nworst slack max 9.3\n"
} -returnCodes error -result {setup slack given 2 times}

test slack-empty "an empty log fails" -body {
    flowreport::worst_slacks ""
} -returnCodes error -result {no setup slack}

# checks log
test checks-clean "a clean log counts nothing" -body {
    set text [case flow_checks.log]
    list [flowreport::antenna_violations $text] [flowreport::placement_failures $text] \
        [flowreport::unrouted_nets $text] [flowreport::open_nets $text] \
        [flowreport::logic_cells $text] [flowreport::design_area $text]
} -result {0 0 0 0 70 827}

test checks-failing "each failure is counted apart" -body {
    set text [case flow_checks_failing.log]
    list [flowreport::antenna_violations $text] [flowreport::placement_failures $text] \
        [flowreport::unrouted_nets $text] [flowreport::open_nets $text] \
        [flowreport::logic_cells $text] [flowreport::design_area $text]
} -result {3 3 2 1 71 841.5}

test checks-placement-uncounted "a failed placement check without a count fails" -body {
    flowreport::placement_failures "placement check: failed (DPL-0033)\n"
} -returnCodes error -result {placement check failed without a count}

test checks-routing-contradiction "a passed routing check with an unrouted net fails" -body {
    flowreport::unrouted_nets "\[WARNING ODB-0232\] Net _26_ is not routed.\nrouting check: passed\n"
} -returnCodes error -result {routing check passed with 1 unrouted nets}

test checks-no-verdict "a log without the placement verdict fails" -body {
    flowreport::placement_failures "routing check: passed\n"
} -returnCodes error -result {no single placement check verdict}

test checks-no-antenna "a log without the antenna count fails" -body {
    flowreport::antenna_violations "placement check: passed\n"
} -returnCodes error -result {no antenna net count}

test checks-fraction "a count that is not whole fails" -body {
    flowreport::open_nets "Found 1.5 partially unannotated drivers.\n"
} -returnCodes error -result {partially unannotated driver count '1.5' is not a count}

# worst over corners
test worst-first "the lower value wins when it comes first" -body {
    flowreport::worst {fast 0.1132 slow 0.6166}
} -result {fast 0.1132}

test worst-second "the lower value wins when it comes second" -body {
    flowreport::worst {slow 9.2748 fast 9.7918}
} -result {slow 9.2748}

test worst-second-reversed "the lower value wins in the other order" -body {
    flowreport::worst {fast 9.7918 slow 9.2748}
} -result {slow 9.2748}

test worst-negative "a negative value is lower than a smaller positive one" -body {
    flowreport::worst {slow 0.05 fast -0.20}
} -result {fast -0.20}

test worst-empty "no values fail" -body {
    flowreport::worst {}
} -returnCodes error -result {no corner values to pick from}

test worst-nan "a value that is no number fails" -body {
    flowreport::worst {slow 0.6 fast NaN}
} -returnCodes error -result {value 'NaN' at fast is not a number}

cleanupTests
