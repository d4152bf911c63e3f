package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file normalize [file join $here .. meas codes.tcl]]
source [file normalize [file join $here .. meas levels.tcl]]

proc case {name} {
    file join $::here cases $name
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

test codes-1.1 {range from code 0 to code 15 is 11.5 dB} -body {
    near [codes::range [codes::gains [case codes_rising.txt]]] 11.5
} -result 1

test codes-1.2 {smallest step is the 0.3 dB from code 7 to 8} -body {
    near [codes::steps [codes::gains [case codes_rising.txt]]] 0.3
} -result 1

test codes-1.3 {codes listed from 15 down give the same range and step} -body {
    set gains [codes::gains [case codes_reversed.txt]]
    list [near [codes::range $gains] 11.5] [near [codes::steps $gains] 0.3]
} -result {1 1}

test codes-1.4 {a gain that falls from code 8 to 9 reads as a negative step} -body {
    near [codes::steps [codes::gains [case codes_dip.txt]]] -0.4
} -result 1

test codes-1.5 {a missing code fails} -body {
    codes::gains [case codes_missing.txt]
} -returnCodes error -match glob -result {*code 12 is missing}

test codes-1.6 {a missing file fails} -body {
    codes::gains [case no_such_codes.txt]
} -returnCodes error -match glob -result {*no such file}

test codes-1.7 {the smallest step at the bottom, from code 0 to 1} -body {
    near [codes::steps [codes::gains [case codes_first.txt]]] 0.2
} -result 1

test codes-1.8 {the smallest step at the top, from code 14 to 15, with the range it leaves} -body {
    set gains [codes::gains [case codes_last.txt]]
    list [near [codes::steps $gains] 0.1] [near [codes::range $gains] 10.8]
} -result {1 1}

test levels-1.1 {the test pin steps by 80 mV} -body {
    set table [devices::readtable [case levels_step.txt]]
    near [levels::step $table test {5e-9 6e-9} {11e-9 12e-9}] 0.08 1e-5
} -result 1

test levels-1.2 {it settles to 1 mV 2.19 ns after the edge, within one 10 ps sample} -body {
    set table [devices::readtable [case levels_step.txt]]
    near [levels::settle $table test 6e-9 {11e-9 12e-9} 1e-3] 2.191e-9 1.1e-11
} -result 1

test levels-1.3 {a tighter tolerance takes longer: 3.33 ns for 0.1 mV} -body {
    set table [devices::readtable [case levels_step.txt]]
    near [levels::settle $table test 6e-9 {11e-9 12e-9} 1e-4] 3.334e-9 1.1e-11
} -result 1

test levels-1.4 {a node that the file lacks fails} -body {
    levels::step [devices::readtable [case levels_step.txt]] nosuch {5e-9 6e-9} {11e-9 12e-9}
} -returnCodes error -result {no column v(nosuch)}

test levels-1.5 {the post command prints both figures and fails on a garbled file} -body {
    set script [file normalize [file join $::here .. meas levels.tcl]]
    set out [exec [info nameofexecutable] $script [case levels_step.txt] test 5e-9 6e-9 11e-9 12e-9 6e-9 1e-3]
    set code [catch {exec [info nameofexecutable] $script [case devices_garbled.txt] c1 0 1e-11 2e-11 3e-11 1e-11 1e-3}]
    list [regexp {step_mv = (79\.99\d|80\.00\d)} $out] [regexp {settle_ns = 2\.19\d} $out] $code
} -result {1 1 1}

test levels-2.1 {settling alone under a given name, 2.19 ns for 1 mV} -body {
    set script [file normalize [file join $::here .. meas levels.tcl]]
    exec [info nameofexecutable] $script --settle start_ns [case levels_step.txt] test 11e-9 12e-9 6e-9 1e-3
} -match regexp -result {^start_ns = 2\.19\d$}

test levels-2.3 {a tolerance of 1.25% of the final 0.52 V is 6.5 mV: 0.5 ln(80/6.5) = 1.255 ns} -body {
    set table [devices::readtable [case levels_step.txt]]
    near [levels::settle $table test 6e-9 {11e-9 12e-9} 1.25%] 1.255e-9 1.1e-11
} -result 1

test levels-2.4 {a garbled percentage fails} -body {
    set table [devices::readtable [case levels_step.txt]]
    levels::settle $table test 6e-9 {11e-9 12e-9} x%
} -returnCodes error -result {"x%" is not a tolerance}

test levels-2.2 {settling alone fails on a missing file and on a node the file lacks} -body {
    set script [file normalize [file join $::here .. meas levels.tcl]]
    set missing [catch {exec [info nameofexecutable] $script --settle start_ns [case no_such_levels.txt] test 11e-9 12e-9 6e-9 1e-3}]
    set node [catch {exec [info nameofexecutable] $script --settle start_ns [case levels_step.txt] nosuch 11e-9 12e-9 6e-9 1e-3}]
    list $missing $node
} -result {1 1}

cleanupTests
