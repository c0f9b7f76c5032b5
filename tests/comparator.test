package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts comparator.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc record {index pair grad_h grad_v hh hl vh vl {fire 1.06e-07}} {
    return "step $index pair $pair grad_h $grad_h grad_v $grad_v vmid 1.1 vth 1.2 hh $hh hl $hl vh $vh vl $vl fire $fire"
}

# step records
test read-steps-known "a record parses into its fields" -body {
    set steps [comparator::read_steps "noise\n[record 0 A 1.195 1.005 4.1E-09 4.1E-09 4.1E-09 1.8]\n"]
    set step [lindex $steps 0]
    list [llength $steps] [dict get $step pair] [dict get $step grad_h] [dict get $step vl] [dict get $step fire]
} -result {1 A 1.195 1.8 1.06e-07}

test read-steps-case-file "the staircase case file reads 8 records" -body {
    set handle [open [file join $cases comparator_steps.log]]
    set text [read $handle]
    close $handle
    llength [comparator::read_steps $text]
} -result 8

test trips-case-file "the case file trips each edge between its last two steps" -body {
    set handle [open [file join $cases comparator_steps.log]]
    set text [read $handle]
    close $handle
    set trips [comparator::trips [comparator::read_steps $text] 1.8 {90 115}]
    lmap edge {hh hl vh vl} {format %.5f [dict get $trips $edge]}
} -result {0.00033 0.00095 0.00033 0.00095}

test read-steps-short "a record with a field missing fails" -body {
    comparator::read_steps "step 0 pair A grad_h 1.2 grad_v 1.0 vmid 1.1 vth 1.2 hh 0 hl 0 vh 0 vl 0\n"
} -returnCodes error -match glob -result {garbled step record*}

test read-steps-word "a word in a number field fails" -body {
    comparator::read_steps [record 0 A 1.2 nan-ish 0 0 0 0]
} -returnCodes error -match glob -result {garbled step record*}

test read-steps-pair "an unknown pair fails" -body {
    comparator::read_steps [record 0 C 1.2 1.0 0 0 0 0]
} -returnCodes error -match glob -result {garbled step record*}

test read-steps-none "a log without records fails" -body {
    comparator::read_steps "ngspice done\n"
} -returnCodes error -result {no step record}

# decisions
test decision-levels "high, low and the undecided band" -body {
    list [comparator::decision 1.79 1.8] [comparator::decision 0.02 1.8] \
        [catch {comparator::decision 0.9 1.8}] [comparator::decision 0.44 1.8] [catch {comparator::decision 0.46 1.8}]
} -result {1 0 1 0 1}

# distances outward from each edge, VMID 1.1 V and VTH 1.2 V
test edge-distances "each edge measures outward, lower edges from 2 VMID - VTH" -body {
    set step [dict create vmid 1.1 vth 1.2 grad_h 1.21 grad_v 1.19]
    set lower [dict create vmid 1.1 vth 1.2 grad_h 0.98 grad_v 1.005]
    lmap point [list [comparator::edge_point $step hh] [comparator::edge_point $lower hl] \
        [comparator::edge_point $step vh] [comparator::edge_point $lower vl]] {
        list [lindex $point 0] [format %.4f [lindex $point 1]]
    }
} -result {{A 0.0100} {B 0.0200} {B -0.0100} {A -0.0050}}

# trip points
test trip-midpoint "the trip lies halfway between the last inside and the first outside step" -body {
    comparator::trip {{-0.001 0} {0.001 0} {0.003 1} {0.005 1}}
} -result 0.002

test trip-order "the order of the steps does not matter" -body {
    list [comparator::trip {{0.005 1} {0.001 0} {0.003 1} {-0.001 0}}] \
        [comparator::trip {{0.003 1} {-0.001 0} {0.005 1} {0.001 0}}]
} -result {0.002 0.002}

test trip-negative "a comparator that trips early gives a negative trip" -body {
    comparator::trip {{-0.006 0} {-0.004 1} {-0.002 1} {0.0 1}}
} -result -0.005

test trip-not-monotonic "an outside call below an inside call fails" -body {
    comparator::trip {{-0.002 0} {0.0 1} {0.002 0} {0.004 1}}
} -returnCodes error -result {decisions are not monotonic in the distance}

test trip-never "a staircase that never trips fails" -body {
    comparator::trip {{-0.002 0} {0.0 0} {0.002 0}}
} -returnCodes error -result {no trip inside the staircase}

test trip-always "a staircase that trips at every step fails" -body {
    comparator::trip {{-0.002 1} {0.0 1}}
} -returnCodes error -result {no trip inside the staircase}

# the four edges from one staircase
proc staircase {fire} {
    # upper H trips 3 mV out, lower V 1 mV in, lower H 1 mV out, upper V exactly on
    set steps {}
    set index 0
    foreach pair {A B} {
        foreach outward {-0.004 -0.002 0.0 0.002 0.004} {
            if {$pair eq "A"} {
                set grad_h [expr {1.2 + $outward}]
                set grad_v [expr {1.0 - $outward}]
                set hh [expr {$outward > 0.003 ? 1.8 : 0.0}]
                set vl [expr {$outward > -0.001 ? 1.8 : 0.0}]
                set hl 0.0
                set vh 0.0
            } else {
                set grad_h [expr {1.0 - $outward}]
                set grad_v [expr {1.2 + $outward}]
                set hl [expr {$outward > 0.001 ? 1.8 : 0.0}]
                set vh [expr {$outward >= 0.0 ? 1.8 : 0.0}]
                set hh 0.0
                set vl 0.0
            }
            lappend steps [lindex [comparator::read_steps [record $index $pair $grad_h $grad_v $hh $hl $vh $vl $fire]] 0]
            incr index
        }
    }
    return $steps
}

test trips-four-edges "each edge trips where its staircase was built to" -body {
    set trips [comparator::trips [staircase 1.06e-07] 1.8 {90 115}]
    lmap edge {hh hl vh vl} {format %.4f [dict get $trips $edge]}
} -result {0.0030 0.0010 -0.0010 -0.0010}

test trips-window "a firing edge outside the fine steps fails" -body {
    comparator::trips [staircase 1.2e-07] 1.8 {90 115}
} -returnCodes error -match glob -result {firing edge at 120.0 ns outside the fine steps*}

test trips-pair-missing "a staircase without pair B fails" -body {
    comparator::trips [lrange [staircase 1.06e-07] 0 4] 1.8
} -returnCodes error -match glob -result {no step for edge hl}

# gain from the saliency bench
test gain-known "the gain line is read" -body {
    comparator::read_gain "saliency.gain_h = 4.64\nsaliency.gain = 4.66237\nsaliency.gain_v = 4.68\n"
} -result 4.66237

test gain-missing "output without the gain fails" -body {
    comparator::read_gain "saliency.gain_h = 4.64\n"
} -returnCodes error -match glob -result {no positive saliency.gain*}

test gain-negative "a negative gain fails" -body {
    comparator::read_gain "saliency.gain = -4.6\n"
} -returnCodes error -match glob -result {no positive saliency.gain*}

test gain-nan "a gain that is not a number fails" -body {
    comparator::read_gain "saliency.gain = nan\n"
} -returnCodes error -match glob -result {no positive saliency.gain*}

# firing delay from the saliency bench
test fire-known "the firing delay line is read, not the decision delay" -body {
    comparator::read_fire "saliency.decided_ns = 121.5\nsaliency.fire_ns = 106.2\nsaliency.gain = 4.66\n"
} -result 106.2

test fire-missing "output without the firing delay fails" -body {
    comparator::read_fire "saliency.gain = 4.66\n"
} -returnCodes error -match glob -result {no saliency.fire_ns*}

test fire-garbled "a firing delay that is not a number, or in seconds, fails" -body {
    list [catch {comparator::read_fire "saliency.fire_ns = nan\n"}] [catch {comparator::read_fire "saliency.fire_ns = 1.06e-07\n"}] \
        [catch {comparator::read_fire "saliency.fire_ns = 106e3\n"}]
} -result {1 1 1}

cleanupTests
