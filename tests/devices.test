package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. meas devices.tcl]]
source $script

proc case {name} {
    file join $::here cases $name
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance}
}

set table [devices::readtable [case devices_table.txt]]
set two [devices::readlist [case devices_two.txt]]
set swapped [devices::readlist [case devices_swapped.txt]]

test vce-1.1 {largest vce is the second device's 1.5 V spike} -body {
    lassign [devices::vce $table $two] name value
    list $name [near $value 1.5]
} -result {second 1}

test vce-1.2 {from 0.5 ns the spike is left out and 1.3 V remains} -body {
    lassign [devices::vce $table $two 0.5e-9] name value
    list $name [near $value 1.3]
} -result {second 1}

test vce-1.3 {the same worst with the list in the other order} -body {
    lassign [devices::vce $table $swapped 0.5e-9] name value
    list $name [near $value 1.3]
} -result {second 1}

test vce-1.4 {first alone peaks at 1.1 V, collector less emitter} -body {
    lassign [devices::vce $table [lrange $two 0 0]] name value
    list $name [near $value 1.1]
} -result {first 1}

test vce-1.5 {from 0.5 to 0.9 ns the second device sits at 0.4 V and the first is worst at 1.0 V} -body {
    lassign [devices::vce $table $two 0.5e-9 0.9e-9] name value
    list $name [near $value 1.0 0.01]
} -result {first 1}

test vce-1.6 {up to 0.2 ns the second device's 1.5 V spike is worst, list in either order} -body {
    lassign [devices::vce $table $two 0 0.2e-9] name value
    lassign [devices::vce $table $swapped 0 0.2e-9] name2 value2
    list $name [near $value 1.5] $name2 [near $value2 1.5]
} -result {second 1 second 1}

test vce-1.7 {a window between samples fails} -body {
    devices::vce $table $two 0.501e-9 0.505e-9
} -returnCodes error -match glob -result {no sample from 5.01e-10 to 5.05e-10 s}

test vce-1.8 {the post command takes the end of the window as a fourth field} -body {
    exec [info nameofexecutable] $script v=vce:[case devices_table.txt]:[case devices_two.txt]:0:0.2e-9
} -result {v = 1.50000
worst v: second}

test vbe-1.1 {mean over one period: 0.03 V on first, -0.05 V on second, the magnitude 0.05 V wins} -body {
    lassign [devices::vbe $table $two 0.5e-9 1.5e-9] name value
    list $name [near $value 0.05 1e-4]
} -result {second 1}

test vbe-1.2 {the first device's mean is 0.03 V, not its 0.23 V peak} -body {
    lassign [devices::vbe $table [lrange $two 0 0] 0.5e-9 1.5e-9] name value
    list $name [near $value 0.03 1e-4]
} -result {first 1}

test vbe-1.3 {the same worst with the list in the other order} -body {
    lassign [devices::vbe $table $swapped 0.5e-9 1.5e-9] name value
    list $name [near $value 0.05 1e-4]
} -result {second 1}

test vbe-1.4 {a window outside the data fails} -body {
    devices::vbe $table $two 1.5e-9 2.5e-9
} -returnCodes error -match glob -result {window * is outside the data*}

test gate-1.1 {gate to source 1.4 V on m1 beats m2 with its gate grounded} -body {
    lassign [devices::gate $table [devices::readlist [case devices_clamp.txt]]] name value
    list $name [near $value 1.4]
} -result {m1 1}

test input-1.1 {a node that the table lacks fails} -body {
    devices::vce $table [devices::readlist [case devices_unknown_node.txt]]
} -returnCodes error -result {no column v(c3)}

test input-1.2 {a missing table fails} -body {
    devices::readtable [case no_such_table.txt]
} -returnCodes error -match glob -result {*no such file}

test input-1.3 {a short row fails} -body {
    devices::readtable [case devices_garbled.txt]
} -returnCodes error -match glob -result {*:7: 3 fields where the header has 8}

test input-1.4 {a table with no header fails} -body {
    devices::readtable [case devices_headless.txt]
} -returnCodes error -match glob -result {*is not time and vector names}

test input-1.5 {an empty table fails} -body {
    devices::readtable [case empty.txt]
} -returnCodes error -match glob -result {*empty, no header}

test input-1.6 {a missing device list fails} -body {
    devices::readlist [case no_such_list.txt]
} -returnCodes error -match glob -result {*no such file}

test post-1.1 {the post command prints the figure and fails on a missing file} -body {
    set out [exec [info nameofexecutable] $script vce_max_v=vce:[case devices_table.txt]:[case devices_two.txt]:0.5e-9]
    set code [catch {exec [info nameofexecutable] $script vce_max_v=vce:[case no_such_table.txt]:[case devices_two.txt]} message]
    list [lindex [split $out \n] 0] $code
} -result {{vce_max_v = 1.30000} 1}

cleanupTests
