package require tcltest
namespace import tcltest::*
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bobgrad-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_arithmetic.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# log-spaced spectrum from 1 Hz to 1 GHz, PER points a decade, density from a script
proc spectrum {per density} {
    set rows {}
    set points [expr {9 * $per}]
    for {set k 0} {$k <= $points} {incr k} {
        set f [expr {pow(10.0, double($k) / $per)}]
        lappend rows [list $f [apply [list f $density] $f]]
    }
    return $rows
}

# window of a white density
test window-white "white density over a 4 us window: S / (2 T)" -body {
    set density 3e-7
    near [noise::window_variance [spectrum 20 "expr {$density}"] 4e-6] [expr {$density * $density / 8e-6}] 0.002
} -result ok

test window-white-coarse "ten points a decade give the same" -body {
    near [noise::window_variance [spectrum 10 {expr {3e-7}}] 4e-6] [expr {9e-14 / 8e-6}] 0.003
} -result ok

# A single pole at fc has the autocorrelation (S0 pi fc / 2) exp(-2 pi fc tau), whose
# average over T has the variance S0 / (2 T) (1 - (1 - exp(-a T)) / (a T)), a = 2 pi fc.
proc pole_window {s0 fc window} {
    set a [expr {2 * acos(-1) * $fc}]
    return [expr {$s0 / (2 * $window) * (1 - (1 - exp(-$a * $window)) / ($a * $window))}]
}

test window-slow-pole "a pole well below 1 / T passes nearly whole" -body {
    set value [noise::window_variance [spectrum 20 {expr {1e-6 / sqrt(1 + pow($f / 1e4, 2))}}] 4e-6]
    list [near $value [pole_window 1e-12 1e4 4e-6] 0.005] [expr {$value / (1e-12 * acos(-1) * 1e4 / 2) > 0.85}]
} -result {ok 1}

test window-fast-pole "a pole well above 1 / T is averaged down to S0 / (2 T)" -body {
    near [noise::window_variance [spectrum 20 {expr {1e-6 / sqrt(1 + pow($f / 1e7, 2))}}] 4e-6] [pole_window 1e-12 1e7 4e-6] 0.005
} -result ok

test window-pole-at-window "a pole at 1 / T" -body {
    near [noise::window_variance [spectrum 20 {expr {1e-6 / sqrt(1 + pow($f / 2.5e5, 2))}}] 4e-6] [pole_window 1e-12 2.5e5 4e-6] 0.005
} -result ok

test window-length "a window twice as long halves a white variance" -body {
    set white [spectrum 20 {expr {1e-7}}]
    near [expr {[noise::window_variance $white 4e-6] / [noise::window_variance $white 8e-6]}] 2.0 0.003
} -result ok

test window-short "a 94 ps window over a spectrum to 1 THz, the tail carried on" -body {
    set rows {}
    for {set k 0} {$k <= 120} {incr k} {
        lappend rows [list [expr {pow(10.0, $k / 10.0)}] 1e-11]
    }
    near [noise::window_variance $rows 94e-12] [expr {1e-22 / (2 * 94e-12)}] 0.003
} -result ok

test window-spectrum-short "a spectrum that ends below 8 / T fails" -body {
    noise::window_variance [spectrum 10 {expr {1e-11}}] 1e-9
} -returnCodes error -match glob -result {spectrum ends at*}

test window-bad-length "a window of no length fails" -body {
    noise::window_variance [spectrum 10 {expr {1e-7}}] 0
} -returnCodes error -match glob -result {window '0'*}

# band
test band-white "white density over 1 Hz to 1 GHz" -body {
    near [noise::band_variance [spectrum 20 {expr {2e-8}}]] [expr {4e-16 * (1e9 - 1)}] 1e-9
} -result ok

test band-flicker "1/f over nine decades is K ln 1e9" -body {
    near [noise::band_variance [spectrum 20 {expr {1e-6 / sqrt($f)}}]] [expr {1e-12 * log(1e9)}] 1e-9
} -result ok

test band-zero "a density that reaches zero is integrated as a line" -body {
    near [noise::band_variance {{1 0} {3 2}}] [expr {0.5 * 4 * 2}] 1e-12
} -result ok

# integrator and kT/C
test integrator-white "1e-26 A^2/Hz on 1 pF for 4 us gives 141.4 uV" -body {
    set value [noise::integrator_variance [spectrum 20 {expr {1e-13}}] 4e-6 1e-12]
    near [expr {1e6 * sqrt($value)}] 141.42 0.002
} -result ok

test integrator-capacitance "twice the capacitance halves the voltage" -body {
    set white [spectrum 20 {expr {1e-13}}]
    near [expr {sqrt([noise::integrator_variance $white 4e-6 1e-12] / [noise::integrator_variance $white 4e-6 2e-12])}] 2.0 1e-9
} -result ok

test integrator-bad-capacitance "a capacitance of no size fails" -body {
    noise::integrator_variance [spectrum 10 {expr {1e-13}}] 4e-6 -1e-12
} -returnCodes error -match glob -result {capacitance*not positive}

test ktc-known "kT/C at 300 K on 1 pF is 64.4 uV" -body {
    near [expr {1e6 * sqrt([noise::ktc_variance 1e-12 300])}] 64.36 0.001
} -result ok

test ktc-bad "a temperature in Celsius below zero is refused as kelvin" -body {
    noise::ktc_variance 1e-12 -10
} -returnCodes error -match glob -result {temperature*}

# comparator plates
test plate-known "top and bottom plates released in turn" -body {
    # 4.141e-21 * 40f / 30f^2 + 4.141e-21 / (60f - 30f^2 / 40f)
    set expected [expr {4.141947e-21 * 40e-15 / 9e-28 + 4.141947e-21 / (60e-15 - 22.5e-15)}]
    near [noise::plate_variance 40e-15 60e-15 30e-15 300] $expected 1e-6
} -result ok

test plate-order "top and bottom plates are not interchangeable" -body {
    expr {[noise::plate_variance 40e-15 60e-15 30e-15 300] != [noise::plate_variance 60e-15 40e-15 30e-15 300]}
} -result 1

test plate-coupling "a coupling above the top plate's capacitance fails" -body {
    noise::plate_variance 30e-15 60e-15 40e-15 300
} -returnCodes error -match glob -result {coupling*exceeds*}

test latch-time "charge to the two thresholds over the pair current" -body {
    near [noise::latch_integration_time 3e-15 0.6 20e-15 -0.3 1e-4] [expr {(1.8e-15 + 6e-15) / 1e-4}] 1e-12
} -result ok

test latch-no-current "a pair with no current fails" -body {
    noise::latch_integration_time 3e-15 0.6 20e-15 0.3 0
} -returnCodes error -match glob -result {pair current*}

# referral and sum
test refer-known "divided by the gain, not multiplied" -body {
    noise::refer 100.0 5.0
} -result 20.0

test refer-bad-gain "a gain of zero fails" -body {
    noise::refer 100.0 0
} -returnCodes error -match glob -result {gain*}

test rss-known "3 and 4 add to 5" -body {
    noise::rss {3 4}
} -result 5.0

test rss-nan "a NaN in the sum fails" -body {
    noise::rss {3 NaN}
} -returnCodes error -match glob -result {*not a finite number}

# ngspice output
test spectrum-read "a wrdata file reads back" -body {
    noise::read_spectrum [file join $cases noise_spectrum.txt]
} -result {{1.00000000e+00 7.85042183e-06} {1.12201845e+00 7.48550135e-06} {1.25892541e+00 7.13832409e-06}}

test spectrum-missing "a missing spectrum fails" -body {
    noise::read_spectrum [file join $cases nosuch.txt]
} -returnCodes error -match glob -result {missing spectrum*}

test spectrum-nan "a NaN density fails" -body {
    noise::read_spectrum [file join $cases noise_spectrum_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test spectrum-garbled "a cut line fails" -body {
    noise::read_spectrum [file join $cases noise_spectrum_cut.txt]
} -returnCodes error -match glob -result {*expected frequency and density*}

test spectrum-order "a frequency that falls fails" -body {
    noise::read_spectrum [file join $cases noise_spectrum_order.txt]
} -returnCodes error -match glob -result {*does not rise}

test spectrum-empty "an empty spectrum fails" -body {
    noise::read_spectrum [file join $cases noise_spectrum_empty.txt]
} -returnCodes error -match glob -result {*fewer than two points}

test band-checked "a spectrum that matches ngspice's own total is taken" -body {
    llength [noise::band_checked [file join $cases noise_spectrum.txt] 3.80e-06]
} -result 3

test band-checked-off "a spectrum twice ngspice's own total fails" -body {
    noise::band_checked [file join $cases noise_spectrum.txt] 1.90e-06
} -returnCodes error -match glob -result {band of*}

test log-clean "a log with warnings only passes" -body {
    noise::check_log "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\npair_band_a = 1e-6\n" run.log
} -result {}

test log-error "an error line in the log fails" -body {
    noise::check_log "Error: RHS \"step + 1\" invalid\n" run.log
} -returnCodes error -match glob -result {ngspice reported 'Error: RHS*}

test log-missing-vector "a vector ngspice could not find fails" -body {
    noise::check_log "Warning from checkvalid: vector onoise_spectrum is not available or has zero length.\n" run.log
} -returnCodes error -match glob -result {ngspice reported*not available*}

test log-aborted "an aborted noise analysis fails" -body {
    noise::check_log "doAnalyses: ac input not found\nnoise simulation(s) aborted\n" run.log
} -returnCodes error -match glob -result {ngspice reported 'noise simulation(s) aborted'*}

test figures-known "figures are read by name" -body {
    set log "Note: Simulation\ntransconductance_s = 1.25864E-06\nint_capacitance_f = 1.05694E-12\n"
    dict get [noise::figures $log {transconductance_s int_capacitance_f}] int_capacitance_f
} -result 1.05694E-12

test figures-missing "a figure that ngspice did not print fails" -body {
    noise::figures "transconductance_s = 1.25864E-06\n" {transconductance_s int_capacitance_f}
} -returnCodes error -match glob -result {figure int_capacitance_f is missing}

test figures-empty "a figure left empty by a failed vector fails" -body {
    noise::figures "int_conductance_s = \n" {int_conductance_s}
} -returnCodes error -match glob -result {*not a finite number}

test figures-nan "a NaN figure fails" -body {
    noise::figures "pair_band_a = nan\n" {pair_band_a}
} -returnCodes error -match glob -result {*not a finite number}

cleanupTests
