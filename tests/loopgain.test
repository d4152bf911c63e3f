package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. meas loopgain.tcl]]
source $script

proc case {name} {
    file join $::here cases $name
}

proc pm {name} {
    lindex [loopgain::margin [loopgain::combine [loopgain::read [case $name]]]] 0
}

# within half a degree of the phase margin worked out from the loop's own formula
customMatch degrees {apply {{expected actual} {expr {abs($actual - $expected) <= 0.5}}}}

test loopgain-1.1 {two real poles} -body {
    pm loop_two_pole.txt
} -match degrees -result 51.90

test loopgain-1.2 {a late resonance that lifts the gain above 1 again is the worst crossing} -body {
    pm loop_peak_late.txt
} -match degrees -result -29.80

test loopgain-1.3 {a notch near the first crossing makes the first crossing the worst} -body {
    pm loop_notch_early.txt
} -match degrees -result 18.83

# the probe, both runs and the combination in ngspice on a loaded loop with a known answer
test loopgain-2.1 {known loop in ngspice, loading at the break included} -body {
    set folder [file join [temporaryDirectory] loopknown]
    file mkdir $folder
    set data [file join $folder loop.txt]
    exec ngspice -b -D loopfile=$data [case loop_known.spice] > [file join $folder ngspice.log] 2>@1
    lassign [loopgain::margin [loopgain::combine [loopgain::read $data]]] pm frequency
    file delete -force $folder
    list [expr {abs($pm - 65.66) <= 0.5}] [expr {abs($frequency / 455.09e6 - 1) <= 0.01}]
} -result {1 1}

proc peak {name} {
    loopgain::peak [loopgain::combine [loopgain::read [case $name]]]
}

# a q = 3 pair peaks at 0.3 * 3 / sqrt(1 - 1/36) = 0.9129 at 1 GHz * sqrt(1 - 1/18) = 0.9718 GHz
test loopgain-5.1 {a positive-feedback loop's resonance is its largest gain, late in the band} -body {
    lassign [peak loop_positive.txt] magnitude frequency
    list [expr {abs($magnitude - 0.9129) <= 0.003}] [expr {abs($frequency / 0.9718e9 - 1) <= 0.012}]
} -result {1 1}

test loopgain-5.2 {a loop that only falls has its largest gain at the first frequency} -body {
    lassign [peak loop_low.txt] magnitude frequency
    list [expr {abs($magnitude - 0.5 / sqrt(1.01)) <= 1e-4}] $frequency
} -result {1 100000.0}

test loopgain-5.3 {post command prints the peak in dB and fails on a garbled file} -body {
    set out [exec [info nameofexecutable] $script --peak [case loop_positive.txt]]
    set code [catch {exec [info nameofexecutable] $script --peak [case loop_garbled.txt]}]
    list [regexp {peak_db = -0\.(7[6-9]|8[0-2])\d} $out] [regexp {peak_mhz = 9[67]\d\.} $out] $code
} -result {1 1 1}

test loopgain-3.1 {never above 1} -body {
    pm loop_low.txt
} -returnCodes error -result "the loop gain is not above 1 at the lowest frequency"

test loopgain-3.2 {garbled row} -body {
    pm loop_garbled.txt
} -returnCodes error -match glob -result "*loop_garbled.txt:4: expected 5 columns, found 4"

test loopgain-3.3 {missing file} -body {
    pm no_such_loop.txt
} -returnCodes error -match glob -result "*no_such_loop.txt: no such file"

test loopgain-3.4 {empty file} -body {
    pm empty.txt
} -returnCodes error -match glob -result "*empty.txt: fewer than two frequencies"

test loopgain-4.1 {post command prints the margin} -body {
    exec [info nameofexecutable] $script [case loop_two_pole.txt]
} -match glob -result "pm_deg = 51.90*\nugf_mhz = 786.*"

test loopgain-4.2 {post command fails on a missing file} -body {
    catch {exec [info nameofexecutable] $script [case no_such_loop.txt]} message options
    list [lindex [dict get $options -errorcode] 2] [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
