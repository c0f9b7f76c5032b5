package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# photoreceptor log law
test receptor-known "slope, level and dark current of a log law come back" -body {
    set points {}
    foreach current {1e-10 2e-10 5e-10 1e-9 2e-9 5e-9 1e-8} {
        lappend points [list $current [expr {0.88 + 0.036 * log(($current + 6e-12) / 1e-9)}]]
    }
    set fit [model_fit::receptor $points]
    list [near [dict get $fit pr_slope_v] 0.036 2e-4] [near [dict get $fit pr_at_1na_v] 0.88 1e-3] \
        [near [dict get $fit dark_a] 6e-12 3e-12]
} -result {1 1 1}

test receptor-slope-doubled "a slope twice as steep is read as such" -body {
    set points {}
    foreach current {1e-10 1e-9 1e-8 3e-9} {
        lappend points [list $current [expr {0.9 + 0.072 * log($current / 1e-9)}]]
    }
    near [dict get [model_fit::receptor $points] pr_slope_v] 0.072 1e-3
} -result 1

test receptor-too-few "three points are not enough" -body {
    model_fit::receptor {{1e-10 0.8} {1e-9 0.88} {1e-8 0.96}}
} -returnCodes error -match glob -result {*four points*}

# tanh law
proc tanh_points {kappa amplitude v0_h v0_v sign} {
    set points {}
    foreach difference {-0.06 -0.04 -0.02 -0.008 -0.003 0 0.003 0.008 0.02 0.04 0.06} {
        foreach axis {h v} v0 [list $v0_h $v0_v] {
            lappend points [list $axis $difference \
                [expr {$v0 + $sign * $amplitude * tanh($kappa * $difference / (2 * 0.025852))}]]
        }
    }
    return $points
}

test difference-known "kappa, amplitude and both V_0 come back" -body {
    set fit [model_fit::difference [tanh_points 0.72 0.41 -0.0012 0.0007 1] 0.025852]
    list [near [dict get $fit kappa] 0.72 1e-3] [near [dict get $fit amplitude_v] 0.41 1e-3] \
        [near [dict get $fit v0_h_v] -0.0012 1e-5] [near [dict get $fit v0_v_v] 0.0007 1e-5]
} -result {1 1 1 1}

test difference-sign "an inverted law gives a negative amplitude" -body {
    set fit [model_fit::difference [tanh_points 0.72 0.41 0 0 -1] 0.025852]
    expr {[dict get $fit amplitude_v] < -0.4}
} -result 1

test difference-linear "a straight line drives kappa to the edge of its range, which is flagged" -body {
    set points {}
    foreach difference {-0.06 -0.03 0 0.03 0.06 0.01} {
        lappend points [list h $difference [expr {4.0 * $difference}]]
        lappend points [list v $difference [expr {4.0 * $difference + 0.001}]]
    }
    dict get [model_fit::difference $points 0.025852] at_edge
} -result 1

test difference-not-at-edge "a tanh law is not flagged" -body {
    dict get [model_fit::difference [tanh_points 0.72 0.41 0 0 1] 0.025852] at_edge
} -result 0

test difference-axis "an unknown axis fails" -body {
    model_fit::difference {{x 0 0} {h 0.01 0.1} {h 0.02 0.2} {v 0 0} {v 0.01 0.1} {v 0.02 0.2}} 0.025852
} -returnCodes error -match glob -result {*axis 'x'*}

# hold law
test hold-known "pedestals and gain of the holds come back" -body {
    set points {}
    foreach level {-0.2 -0.05 0 0.05 0.2} {
        lappend points [list h $level [expr {0.002 + 0.98 * $level}]]
        lappend points [list v $level [expr {-0.001 + 0.98 * $level}]]
    }
    set fit [model_fit::hold $points]
    list [near [dict get $fit pedestal_h_v] 0.002 1e-9] [near [dict get $fit pedestal_v_v] -0.001 1e-9] \
        [near [dict get $fit hold_gain] 0.98 1e-9]
} -result {1 1 1}

# agreement
test agreement-known "10 % off a large result is exactly the allowance" -body {
    near [model_fit::agreement {{0.22 0.2}}] 1.0 1e-9
} -result 1

test agreement-floor "small results are held to 1 mV" -body {
    near [model_fit::agreement {{0.0015 0.001}}] 0.5 1e-9
} -result 1

test agreement-factor-two "a model at half the gain fails" -body {
    expr {[model_fit::agreement {{0.1 0.2}}] > 1}
} -result 1

test agreement-sign "a model of the wrong sign fails" -body {
    expr {[model_fit::agreement {{-0.05 0.05}}] > 1}
} -result 1

test agreement-worst-first "the worst point is found when it comes first" -body {
    near [model_fit::agreement {{0.13 0.1} {0.101 0.1}}] 3.0 1e-9
} -result 1

test agreement-worst-last "the worst point is found when it comes last" -body {
    near [model_fit::agreement {{0.101 0.1} {0.13 0.1}}] 3.0 1e-9
} -result 1

test agreement-empty "nothing to compare fails" -body {
    model_fit::agreement {}
} -returnCodes error -match glob -result {no point*}

test agreement-garbled "a word in place of a number fails" -body {
    model_fit::agreement {{0.1 nan-ish}}
} -returnCodes error -match glob -result {*not numeric}

# supply transfer phase
test phase-delay-lag "a 90 degree lag is a quarter period late" -body {
    near [model_fit::phase_delay -90 1e6] 250e-9 1e-15
} -result 1

test phase-delay-lead "a 90 degree lead is three quarters of a period late" -body {
    near [model_fit::phase_delay 90 1e6] 750e-9 1e-15
} -result 1

# records
test records-known "a record is read by its names" -body {
    set records [model_fit::records "x\nframe 3 grad_h 0.1 grad_v -0.2\n" frame {grad_h grad_v}]
    dict get [lindex $records 0] grad_v
} -result -0.2

test records-index "an index before the pairs is kept" -body {
    dict get [lindex [model_fit::records "edge 2 offset 0.001\n" edge {offset}] 0] index
} -result 2

test records-missing "a record without a name fails" -body {
    model_fit::records "frame 3 grad_h 0.1\n" frame {grad_h grad_v}
} -returnCodes error -match glob -result {*without grad_v*}

test records-garbled "a value that is not a number fails" -body {
    model_fit::records "frame 3 grad_h 0.1 grad_v nan\n" frame {grad_h grad_v}
} -returnCodes error -match glob -result {garbled*}

test records-none "a log without records fails" -body {
    model_fit::records "nothing here\n" frame {grad_h}
} -returnCodes error -match glob -result {no frame record}

# the patterns match the deck's comment table
test patterns-count "sixteen frames, the first one only settling" -body {
    set patterns [model_fit::cell_patterns]
    list [llength $patterns] [lindex $patterns 0 5] [lindex $patterns 1 5]
} -result {16 1 0}

test patterns-one-axis "frames 13 to 15 hold V at 1:1 at 1 nA after H at 4:1, 10:1 and 1:10" -body {
    lmap pattern [lrange [model_fit::cell_patterns] 13 15] {
        lassign $pattern index left right up down
        list $index [format %.3g [expr {$right / $left}]] [format %.3g $up] [format %.3g $down]
    }
} -result {{13 4 1e-09 1e-09} {14 10 1e-09 1e-09} {15 0.1 1e-09 1e-09}}

test idle-patterns "five idle frames as the deck's comment table, none only settling" -body {
    lmap pattern [model_fit::idle_patterns] {
        lassign $pattern index left right up down settle
        list $index [format %.3g [expr {$right / $left}]] [format %.3g [expr {$up / $down}]] \
            [format %.3g [expr {min($left, $right, $up, $down)}]] $settle
    }
} -result {{0 4 0.25 1e-10 0} {1 1 4 1e-10 0} {2 1 0.25 2.5e-09 0} {3 1.12 1.12 1e-09 0} {4 0.1 1 1e-09 0}}

# measured PR differences against the patterns
proc pattern_records {scale_h scale_v {patterns {}}} {
    if {$patterns eq {}} {
        set patterns [model_fit::cell_patterns]
    }
    set records {}
    foreach pattern $patterns {
        lassign $pattern index left right up down
        lappend records [dict create index $index grad_h 0.0 grad_v 0.0 \
            dh [expr {$scale_h * 0.04 * log($right / $left)}] dv [expr {$scale_v * 0.04 * log($up / $down)}]]
    }
    return $records
}

test check-patterns-known "PR differences that follow the patterns pass" -body {
    model_fit::check_patterns [model_fit::cell_patterns] [pattern_records 1.0 1.1] \
        [dict create pr_slope_v 0.04 dark_a 0.0]
} -result {}

test check-patterns-factor "PR differences at twice the law fail" -body {
    model_fit::check_patterns [model_fit::cell_patterns] [pattern_records 2.0 1.0] \
        [dict create pr_slope_v 0.04 dark_a 0.0]
} -returnCodes error -match glob -result {frame 2: dh *}

test check-patterns-sign "a swapped sign on V fails" -body {
    model_fit::check_patterns [model_fit::cell_patterns] [pattern_records 1.0 -1.0] \
        [dict create pr_slope_v 0.04 dark_a 0.0]
} -returnCodes error -match glob -result {frame 2: dv *}

test check-patterns-one-axis "H at 1:10 read as 10:1 in frame 15 fails" -body {
    set records [pattern_records 1.0 1.0]
    set last [lindex $records end]
    dict set last dh [expr {-[dict get $last dh]}]
    lset records end $last
    model_fit::check_patterns [model_fit::cell_patterns] $records [dict create pr_slope_v 0.04 dark_a 0.0]
} -returnCodes error -match glob -result {frame 15: dh *}

test check-patterns-idle "the idle frames pass with their own differences and fail with V swapped" -body {
    set receptor [dict create pr_slope_v 0.04 dark_a 0.0]
    set patterns [model_fit::idle_patterns]
    list [model_fit::check_patterns $patterns [pattern_records 1.0 1.0 $patterns] $receptor] \
        [catch {model_fit::check_patterns $patterns [pattern_records 1.0 -1.0 $patterns] $receptor} message] $message
} -match glob -result {{} 1 {frame 0: dv *}}

test check-patterns-short "a frame missing fails" -body {
    model_fit::check_patterns [model_fit::cell_patterns] [lrange [pattern_records 1.0 1.0] 0 end-1] \
        [dict create pr_slope_v 0.04 dark_a 0.0]
} -returnCodes error -result {15 measured frames for 16 patterns}

test check-patterns-order "frames out of order fail" -body {
    set records [pattern_records 1.0 1.0]
    set records [lreplace $records 1 2 [lindex $records 2] [lindex $records 1]]
    model_fit::check_patterns [model_fit::cell_patterns] $records [dict create pr_slope_v 0.04 dark_a 0.0]
} -returnCodes error -result {measured frame 2 where pattern 1 stands}

test check-patterns-receptor "a receptor fit without its slope fails" -body {
    model_fit::check_patterns [model_fit::cell_patterns] [pattern_records 1.0 1.0] [dict create dark_a 0.0]
} -returnCodes error -result {receptor fit without pr_slope_v}

test patterns-ratio "frame 4 is 4:1 right over left at 200 pA and up under down" -body {
    lassign [lindex [model_fit::cell_patterns] 4] index left right up down
    list [near [expr {$right / $left}] 4 1e-9] [near [expr {$down / $up}] 4 1e-9] \
        [near [expr {sqrt($left * $right)}] 200e-12 1e-20]
} -result {1 1 1}

# gain from a parameters file
test gain-known "the gain of the fitted law" -body {
    set parameters [dict create int_rate_v_per_s 1e5 kappa 0.7 ut_v 0.025 hold_gain 0.98]
    near [model_fit::gain $parameters 4e-6] [expr {0.4 * 0.7 / 0.05 * 0.98}] 1e-9
} -result 1

test gain-missing "a parameters file without kappa fails" -body {
    model_fit::gain [dict create int_rate_v_per_s 1e5 ut_v 0.025 hold_gain 1] 4e-6
} -returnCodes error -match glob -result {*without kappa}

test parameters-known "comments are skipped and values read" -body {
    dict get [model_fit::read_parameters "# generated\nkappa 0.7\nut_v 2.5e-2\n"] ut_v
} -result 2.5e-2

test parameters-garbled "a word for a value fails" -body {
    model_fit::read_parameters "kappa seven\n"
} -returnCodes error -match glob -result {garbled*}

test parameters-empty "an empty file fails" -body {
    model_fit::read_parameters "# nothing\n"
} -returnCodes error -result {no parameter}

# worst ripple shift
test worst-shift-first "the largest shift is found when it comes first, of either sign" -body {
    set records [list [dict create shift_h -0.004 shift_v 0.001] [dict create shift_h 0.002 shift_v 0.001]]
    near [model_fit::worst_shift $records 4.0] 0.001 1e-12
} -result 1

test worst-shift-last "the largest shift is found when it comes last, on the V axis" -body {
    set records [list [dict create shift_h 0.002 shift_v 0.001] [dict create shift_h 0.001 shift_v 0.004]]
    near [model_fit::worst_shift $records 4.0] 0.001 1e-12
} -result 1

test worst-shift-none "no record fails" -body {
    model_fit::worst_shift {} 4.0
} -returnCodes error -result {no phase record}

test parameters-twice "a name given twice fails" -body {
    model_fit::read_parameters "kappa 0.7\nkappa 0.8\n"
} -returnCodes error -result {parameter kappa given twice}

test parameters-nan "a value that is not finite fails" -body {
    model_fit::read_parameters "kappa NaN\n"
} -returnCodes error -match glob -result {garbled*}

# droop from the raw measures
test droop-known "the mean change of both holds over the span" -body {
    near [model_fit::droop [dict create droop_span 1e-4 droop_h 2.4e-5 droop_v 5.6e-5]] 0.4 1e-12
} -result 1

test droop-sign "a falling hold gives a negative droop" -body {
    expr {[model_fit::droop [dict create droop_span 1e-4 droop_h -3e-5 droop_v -1e-5]] < -0.19}
} -result 1

test droop-missing "a log without the change of V fails" -body {
    model_fit::droop [dict create droop_span 1e-4 droop_h 2.4e-5]
} -returnCodes error -result {no raw measure droop_v}

test droop-span "a span that is not positive fails" -body {
    model_fit::droop [dict create droop_span 0 droop_h 2.4e-5 droop_v 5.6e-5]
} -returnCodes error -match glob -result {droop span 0 *}

# decisions of the edge deck
proc edge_run {index fired end h v} {
    dict create index $index fired $fired end $end yes_h $h yes_v $v
}

test runs-known "decided runs inside their trains give the latest firing" -body {
    set runs [list [edge_run 0 1.407e-6 1.6e-6 1.8 0] [edge_run 1 1.409e-6 1.458e-6 0 1.8]]
    model_fit::check_runs $runs 1.3e-6 1.8
} -result 1.409e-6

test runs-late-first "a run that fired too close to the end of its train fails, first" -body {
    set runs [list [edge_run 0 1.451e-6 1.458e-6 1.8 0] [edge_run 1 1.407e-6 1.458e-6 0 1.8]]
    model_fit::check_runs $runs 1.3e-6 1.8
} -returnCodes error -match glob -result {run 0 fired at 1.451e-6, outside*}

test runs-late-last "a run that fired after its train fails, last" -body {
    set runs [list [edge_run 0 1.407e-6 1.6e-6 1.8 0] [edge_run 1 1.5e-6 1.458e-6 0 1.8]]
    model_fit::check_runs $runs 1.3e-6 1.8
} -returnCodes error -match glob -result {run 1 fired at 1.5e-6, outside*}

test runs-early "a run that fired before the strobe fails" -body {
    model_fit::check_runs [list [edge_run 0 1.2e-6 1.6e-6 1.8 0]] 1.3e-6 1.8
} -returnCodes error -match glob -result {run 0 fired at 1.2e-6, outside*}

test runs-undecided "a comparator left near mid-rail fails" -body {
    set runs [list [edge_run 0 1.407e-6 1.6e-6 1.8 0] [edge_run 1 1.407e-6 1.458e-6 0 0.9]]
    model_fit::check_runs $runs 1.3e-6 1.8
} -returnCodes error -result {run 1 left a comparator undecided (yes_v 0.9)}

test runs-none "no run fails" -body {
    model_fit::check_runs {} 1.3e-6 1.8
} -returnCodes error -result {no decision run}

# the model in Icarus
test run-model-missing "a missing parameters file fails before Icarus runs" -body {
    model_fit::run_model [pwd] [pwd] no_such_parameters.txt [model_fit::cell_patterns]
} -returnCodes error -result {missing model parameters no_such_parameters.txt}

cleanupTests
