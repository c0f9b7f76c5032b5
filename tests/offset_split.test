package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_split_arithmetic.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Pelgrom sigma
test sigma-pair "nfet_01v8 W 8 L 2: 3.4 / 4 mV" -body {
    near [offset_split::sigma sky130_fd_pr__nfet_01v8 8 2] 0.85 1e-9
} -result ok
test sigma-area "four times the area halves the sigma" -body {
    near [offset_split::sigma sky130_fd_pr__pfet_01v8_lvt 4 16] \
        [expr {[offset_split::sigma sky130_fd_pr__pfet_01v8_lvt 1 16] / 2}] 1e-9
} -result ok
test sigma-models "each model has its own AVT" -body {
    lmap model {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        format %.2f [offset_split::sigma sky130_fd_pr__$model 1 1]
    }
} -result {3.40 5.90 5.50 10.90}
test sigma-unknown "a model without AVT fails" -body {
    offset_split::sigma nokit_nfet 1 1
} -returnCodes error -match glob -result "no AVT*"
test sigma-zero "a zero length fails" -body {
    offset_split::sigma sky130_fd_pr__nfet_01v8 1 0
} -returnCodes error -match glob -result "bad geometry*"

# instances of the netlist
test geometry-fingers "W is the total over the fingers" -body {
    offset_split::geometry [offset_split::device_line [case offset_split_leaf.spice] XMA]
} -result {sky130_fd_pr__nfet_01v8 8 2 1}
test geometry-copies "m is read from the continuation line" -body {
    offset_split::geometry [offset_split::device_line [case offset_split_leaf.spice] xmb]
} -result {sky130_fd_pr__pfet_01v8_lvt 1 16 2}
test geometry-no-width "a MOSFET without W fails" -body {
    offset_split::geometry [offset_split::device_line [case offset_split_leaf.spice] XMC]
} -returnCodes error -match glob -result "MOSFET without a numeric W*"
test geometry-capacitor "a capacitor is not a MOSFET" -body {
    offset_split::geometry [offset_split::device_line [case offset_split_leaf.spice] XCA]
} -returnCodes error -match glob -result "not a MOSFET*"
test device-missing "a device not in the netlist fails" -body {
    offset_split::device_line [case offset_split_leaf.spice] XMZ
} -returnCodes error -result "no device XMZ in the netlist"

# gate shift sources
test shift-gate "the gate moves behind a source, other pins stay" -body {
    set text [offset_split::insert_shifts [case offset_split_leaf.spice] {XMB}]
    set lines [split $text \n]
    set at [lsearch -glob $lines "vshift_*"]
    list [lindex $lines $at] [lrange [lindex $lines [expr {$at + 1}]] 0 5] \
        [string match +* [lindex $lines [expr {$at + 2}]]]
} -result {{vshift_xmb shift_xmb INN 0} {XMB OUTN shift_xmb TAIL VSS sky130_fd_pr__pfet_01v8_lvt} 1}
test shift-untouched "devices not named keep their gate" -body {
    set text [offset_split::insert_shifts [case offset_split_leaf.spice] {XMB}]
    lrange [offset_split::device_line $text XMA] 0 2
} -result {XMA OUTP INP}
test shift-missing "a shift of a missing device fails" -body {
    offset_split::insert_shifts [case offset_split_leaf.spice] {XMA XMZ}
} -returnCodes error -result "no device XMZ in the netlist"

# records
test records-read "records of a log, other lines skipped" -body {
    set records [offset_split::records [case offset_split_run.log]]
    list [llength $records] [dict get [lindex $records 1] pr] [dict get [lindex $records 3] trip]
} -result {4 0.878284 0.00452344}
test records-garbled "a word without its value fails" -body {
    offset_split::records [case offset_split_garbled.log]
} -returnCodes error -match glob -result "garbled record*"
test records-nan "a value that is not a finite number fails" -body {
    offset_split::records [case offset_split_nan.log]
} -returnCodes error -match glob -result "non-numeric pr*"
test pick-one "pick finds the record of one device and shift" -body {
    set records [offset_split::records [case offset_split_run.log]]
    dict get [offset_split::pick $records device xmfb shift -0.002] pr
} -result 0.882284
test pick-missing "no matching record fails" -body {
    set records [offset_split::records [case offset_split_run.log]]
    offset_split::pick $records device xmamp
} -returnCodes error -match glob -result "0 records*"
test pick-twice "two matching records fail" -body {
    set records [offset_split::records [case offset_split_run.log]]
    offset_split::pick $records device xmfb
} -returnCodes error -match glob -result "2 records*"

# slopes and sums
test slope-known "receptor case: PR falls 2 mV for 2 mV at the gate" -body {
    set records [offset_split::records [case offset_split_run.log]]
    set plus [dict get [offset_split::pick $records device xmfb shift 0.002] pr]
    set minus [dict get [offset_split::pick $records device xmfb shift -0.002] pr]
    near [offset_split::slope $plus $minus 0.002] -1.0 1e-6
} -result ok
test slope-swapped "swapped shifts change the sign" -body {
    near [offset_split::slope 0.882284 0.878284 0.002] 1.0 1e-6
} -result ok
test slope-step "the step is the half span, not the whole" -body {
    near [offset_split::slope 1.004 1.0 0.002] 1.0 1e-6
} -result ok
test slope-zero-step "a zero step fails" -body {
    offset_split::slope 1 1 0
} -returnCodes error -result "gate shift must be positive"
test rss-known "3 and 4 give 5" -body {
    near [offset_split::rss {3 -4}] 5.0 1e-12
} -result ok
test rss-empty "nothing to sum fails" -body {
    offset_split::rss {}
} -returnCodes error -match glob -result "root sum of squares*"
test worst-first "largest magnitude first in the dict" -body {
    offset_split::worst {pair -3.0 mirror 1.0}
} -result {pair -3.0}
test worst-last "largest magnitude last in the dict" -body {
    offset_split::worst {mirror 1.0 pair -3.0}
} -result {pair -3.0}
test worst-empty "nothing to pick from fails" -body {
    offset_split::worst {}
} -returnCodes error -result "no values to pick the worst from"

# gain G from the offset bench's output through run_bench.tcl
test gain-known "G is the mean of the two axes, other benches' figures left out" -body {
    near [offset_split::gain "saliency.gain = 9.1\noffset.gain_h = 4.30\nframe.gain_v = 2.2\noffset.gain_v = 4.40\noffset.vertical_mv = -1.2\n"] 4.35 1e-9
} -result ok
test gain-order "the axes in the other order give the same G" -body {
    near [offset_split::gain "offset.gain_v = 4.40\noffset.gain_h = 4.30\n"] 4.35 1e-9
} -result ok
test gain-missing-axis "output without gain_v fails" -body {
    offset_split::gain "offset.gain_h = 4.30\noffset.horizontal_mv = 0.3\n"
} -returnCodes error -result "no offset.gain_v in the offset bench's output"
test gain-missing "output without any offset figure fails" -body {
    offset_split::gain "run_bench: ngspice failed for offset at tt_1v80_27C\n"
} -returnCodes error -result "no figure of bench offset"
test gain-garbled "a gain that is not a number fails" -body {
    offset_split::gain "offset.gain_h = 4.30\noffset.gain_v = nan\n"
} -returnCodes error -result "garbled figure: offset.gain_v = nan"
test gain-negative "a negative gain fails" -body {
    offset_split::gain "offset.gain_h = -4.30\noffset.gain_v = 4.40\n"
} -returnCodes error -result "offset.gain_h is -4.30, not a positive gain"
cleanupTests
