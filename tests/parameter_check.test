package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts parameter_check.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set case [file join $cases model_parameters_tt.txt]

proc case_text {} {
    set handle [open $::case]
    set text [read $handle]
    close $handle
    return $text
}

# a variant of the case file in the temporary folder
proc variant {name map} {
    makeFile [string map $map [case_text]] $name
}

proc record {h v} {
    dict create grad_h $h grad_v $v
}

# reading a parameters file
test figures-known "the case file gives its kappa and all 22 figures" -body {
    set figures [parameter_check::figures $case tt_1v80_27C]
    list [dict size $figures] [dict get $figures kappa]
} -result {22 0.6338732289261741}

test figures-missing "a missing file fails" -body {
    parameter_check::figures [file join $cases no_such_parameters.txt] tt_1v80_27C
} -returnCodes error -match glob -result {missing *}

test figures-corner "figures from another corner fail" -body {
    parameter_check::figures $case ss_1v62_0C
} -returnCodes error -match glob -result {*at tt_1v80_27C, not at ss_1v62_0C}

test figures-no-corner "a file without its header line fails" -body {
    parameter_check::figures [variant headless.txt {"# bobgrad model figures at" "# figures at"}] tt_1v80_27C
} -returnCodes error -match glob -result {*does not say at which corner*}

test figures-garbled "a word for a value fails" -body {
    parameter_check::figures [variant garbled.txt {"kappa 0.63" "kappa zero.63"}] tt_1v80_27C
} -returnCodes error -match glob -result {*garbled parameter line: kappa zero.63*}

test figures-nan "a value that is not a number fails" -body {
    parameter_check::figures [variant nan.txt {"hold_gain 0.980745717151519" "hold_gain nan"}] tt_1v80_27C
} -returnCodes error -match glob -result {*garbled parameter line: hold_gain nan}

test figures-cut "a file cut short of its last figure fails" -body {
    parameter_check::figures [variant cut.txt {"edge_vl_v 0.0010625" ""}] tt_1v80_27C
} -returnCodes error -match glob -result {*has no edge_vl_v}

test figures-twice "a figure given twice fails" -body {
    parameter_check::figures [variant twice.txt {"kappa 0.6338732289261741" "kappa 0.6338732289261741\nkappa 0.7"}] tt_1v80_27C
} -returnCodes error -match glob -result {*kappa given twice}

test figures-unknown "a figure that the model does not read fails" -body {
    parameter_check::figures [variant unknown.txt {"kappa 0.63" "gain 4.3\nkappa 0.63"}] tt_1v80_27C
} -returnCodes error -match glob -result {*figure gain that the model does not read}

# comparison of the two files through the model
set patterns {{0 1 1 1 1 1} {1 1 1 1 1 0} {2 1 2 1 2 0}}

test compare-same "equal outputs agree exactly" -body {
    set outputs [list [record 0.5 0.5] [record 0.001 -0.002] [record 0.1 -0.1]]
    parameter_check::compare $patterns $outputs $outputs
} -result 0.0

test compare-known "10 % above the built output is exactly the allowance" -body {
    set committed [list [record 0 0] [record 0.001 -0.002] [record 0.11 -0.1]]
    set built [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.1]]
    expr {abs([parameter_check::compare $patterns $committed $built] - 1.0) < 1e-9}
} -result 1

test compare-factor-two "a committed gain twice the built one fails by far" -body {
    set committed [list [record 0 0] [record 0.001 -0.002] [record 0.2 -0.2]]
    set built [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.1]]
    expr {[parameter_check::compare $patterns $committed $built] > 5}
} -result 1

test compare-worst-first "the worst frame is found when it comes first" -body {
    set committed [list [record 0 0] [record 0.004 -0.002] [record 0.101 -0.1]]
    set built [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.1]]
    expr {abs([parameter_check::compare $patterns $committed $built] - 3.0) < 1e-9}
} -result 1

test compare-worst-last "the worst frame is found when it comes last, on V" -body {
    set committed [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.13]]
    set built [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.1]]
    expr {abs([parameter_check::compare $patterns $committed $built] - 3.0) < 1e-9}
} -result 1

test compare-settle "the settling frame is left out" -body {
    set committed [list [record 0.5 0.5] [record 0.001 -0.002] [record 0.1 -0.1]]
    set built [list [record 0 0] [record 0.001 -0.002] [record 0.1 -0.1]]
    parameter_check::compare $patterns $committed $built
} -result 0.0

test compare-short "a model run short of a frame fails" -body {
    set outputs [list [record 0 0] [record 0.001 -0.002]]
    parameter_check::compare $patterns $outputs [concat $outputs [list [record 0.1 -0.1]]]
} -returnCodes error -match glob -result {2 and 3 frames for 3 patterns}

# options
test options-default "the built file follows the corner" -body {
    file tail [dict get [parameter_check::options {-corner ss_1v62_0C}] -built]
} -result ss_1v62_0C.txt

test options-unknown "an unknown option fails" -body {
    parameter_check::options {-bulit x.txt}
} -returnCodes error -result {unknown option '-bulit'}

test options-no-value "an option without its value fails" -body {
    parameter_check::options {-built}
} -returnCodes error -result {-built needs a value}

cleanupTests
