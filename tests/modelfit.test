package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file normalize [file join $here .. meas modelfit.tcl]]

proc case {name} {
    file join $::here cases $name
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# the ifpath case runs from -12 dB at code 0 to -0.5 dB at code 15
test modelfit-1.1 {code 15 takes the whole circuit's conversion gain and code 0 sits the range below} -body {
    set gains [modelfit::gains [case codes_rising.txt] 10.0]
    list [llength $gains] [near [lindex $gains end] 10.0] [near [lindex $gains 0] -1.5] \
        [near [lindex $gains 8] 4.4]
} -result {16 1 1 1}

test modelfit-1.2 {codes listed from 15 down give the same gains} -body {
    set upward [modelfit::gains [case codes_rising.txt] 7.25]
    set downward [modelfit::gains [case codes_reversed.txt] 7.25]
    near [modelfit::difference $upward $downward] 0.0
} -result 1

test modelfit-1.3 {a missing code fails} -body {
    modelfit::gains [case codes_missing.txt] 10.0
} -returnCodes error -match glob -result {*code 12 is missing}

# code_steps holds 10 mV peak times (code + 1), code k from 2k + 0.2 to 2k + 2.2 ns
test modelfit-2.1 {each window reads its own code's amplitude, not its neighbour's} -body {
    set amplitudes [modelfit::windows [iftone::readwave [case code_steps.txt]] 1e9 2e-9 2e-9 16 1e-9]
    set worst 0.0
    set code 0
    foreach amplitude $amplitudes {
        set worst [expr {max($worst, abs($amplitude / (0.01 * ($code + 1)) - 1.0))}]
        incr code
    }
    list [llength $amplitudes] [expr {$worst < 1e-3}]
} -result {16 1}

test modelfit-2.2 {windows that start inside the transient of a change read off} -body {
    set amplitudes [modelfit::windows [iftone::readwave [case code_steps.txt]] 1e9 3.1e-9 2e-9 3 1e-9]
    expr {abs([lindex $amplitudes 1] - 0.03) > 1e-3}
} -result 1

test modelfit-2.3 {a window beyond the data fails} -body {
    modelfit::windows [iftone::readwave [case code_steps.txt]] 1e9 2e-9 2e-9 17 1e-9
} -returnCodes error -match glob -result {no sample at the end of window 16*}

test modelfit-2.4 {a garbled file fails} -body {
    modelfit::windows [iftone::readwave [case garbled.txt]] 1e9 2e-9 2e-9 1 1e-9
} -returnCodes error -match glob -result {*garbled.txt*}

test modelfit-2.5 {a missing file fails} -body {
    modelfit::windows [iftone::readwave [case no_such_sweep.txt]] 1e9 2e-9 2e-9 1 1e-9
} -returnCodes error -match glob -result {*no such file}

test modelfit-3.1 {fifteen rising steps in order, none in reverse} -body {
    set gains {-1 -0.5 0 0.5 1 1.6 2.2 2.9 3.6 4.4 5.3 6.3 7.4 8.7 10.1 11.8}
    list [modelfit::rising $gains 0.05] [modelfit::rising [lreverse $gains] 0.05]
} -result {15 0}

test modelfit-3.2 {a step under the threshold and a fall are not rises} -body {
    modelfit::rising {0 0.5 0.54 1 0.9 2} 0.05
} -result 3

test modelfit-3.3 {the largest difference is found in either order and either sign} -body {
    set model {1.0 2.0 3.0 4.0}
    set circuit {1.1 1.5 3.2 4.0}
    list [near [modelfit::difference $model $circuit] 0.5] [near [modelfit::difference $circuit $model] 0.5] \
        [near [modelfit::difference [lreverse $model] [lreverse $circuit]] 0.5]
} -result {1 1 1}

test modelfit-3.4 {gains of unequal length fail} -body {
    modelfit::difference {1 2 3} {1 2}
} -returnCodes error -result {3 gains against 2}

cleanupTests
