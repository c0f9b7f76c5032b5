package require tcltest
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sequencer.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# summary
test summary-case-file "the case log gives its checks and its three failures" -body {
    set handle [open [file join $cases sequencer_frame.log]]
    set text [read $handle]
    close $handle
    sequencer::summary $text
} -result {4010 3}

test summary-pass "a clean run gives zero failures" -body {
    sequencer::summary "unknown checks 3408, value checks 417\nchecks = 3825\nfailures = 0\nbench.sv:169: \$finish called at 407500000 (1ps)\n"
} -result {3825 0}

test summary-missing "a log without its failures line fails" -body {
    sequencer::summary "checks = 3825\n"
} -returnCodes error -result {no failures line}

test summary-empty "an empty log fails" -body {
    sequencer::summary ""
} -returnCodes error -result {no checks line}

test summary-garbled "a failures line that is no count fails" -body {
    sequencer::summary "checks = 3825\nfailures = x\n"
} -returnCodes error -match glob -result {garbled summary line*}

test summary-negative "a negative count fails" -body {
    sequencer::summary "checks = 3825\nfailures = -2\n"
} -returnCodes error -match glob -result {garbled summary line*}

test summary-twice "a second failures line fails" -body {
    sequencer::summary "checks = 10\nfailures = 0\nfailures = 0\n"
} -returnCodes error -result {second failures line}

test summary-fatal "a stop by \$fatal fails even after a summary" -body {
    sequencer::summary "checks = 10\nfailures = 0\nFATAL: bobgrad_model_parameters.sv:17: bobgrad model: no +model_parameters=FILE\n"
} -returnCodes error -match glob -result {run stopped: FATAL*}

test summary-no-checks "a run without a check fails" -body {
    sequencer::summary "checks = 0\nfailures = 0\n"
} -returnCodes error -result {no check ran}

test summary-uncounted "a FAIL line left out of the count fails" -body {
    sequencer::summary "FAIL 1.000 ns: clear is 1 with rst_n 1, expected 0\nchecks = 10\nfailures = 0\n"
} -returnCodes error -result {failures = 0, but 1 FAIL lines}

test summary-overcounted "a count above the FAIL lines fails" -body {
    sequencer::summary "FAIL 1.000 ns: clear is 1 with rst_n 1, expected 0\nchecks = 10\nfailures = 2\n"
} -returnCodes error -result {failures = 2, but 1 FAIL lines}

# another parameters file
test option-parameters "another parameters file is taken" -body {
    set saved $sequencer::parameters
    set result [sequencer::options {-parameters build/model/parameters/tt_1v80_27C.txt}]
    set sequencer::parameters $saved
    set result
} -result build/model/parameters/tt_1v80_27C.txt

test option-unknown "an unknown option fails" -body {
    sequencer::options {-parameter x.txt}
} -returnCodes error -result {unknown option '-parameter'}

test option-empty "the option without a file fails" -body {
    sequencer::options {-parameters}
} -returnCodes error -result {-parameters needs a file}

cleanupTests
