package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. meas nfest.tcl]]
source $script

proc case {name} {
    file join $::here cases $name
}

customMatch dB {apply {{expected actual} {expr {abs($actual - $expected) <= 0.02}}}}

# F = 2 * 2 + 10 = 14 at 17 C with 10 dB of gain
test nfest-1.1 {known terms give 10 log 14} -body {
    lassign [nfest::terms [case noise_terms.txt]] front back
    lindex [nfest::figure $front $back 10.0 17.0] 0
} -match dB -result 11.461

test nfest-1.2 {front end alone reads its own noise figure, 3.01 dB} -body {
    lassign [nfest::terms [case noise_terms.txt]] front back
    lindex [nfest::figure $front $back 10.0 17.0] 1
} -match dB -result 3.010

test nfest-1.3 {6 dB more gain shrinks the back-end term fourfold: F = 4 + 2.51} -body {
    lassign [nfest::terms [case noise_terms.txt]] front back
    lindex [nfest::figure $front $back 16.0 17.0] 0
} -match dB -result 8.136

test nfest-1.4 {at 85 C the same circuit still reads 10 log 14, referred to 290 K} -body {
    lassign [nfest::terms [case noise_terms_85c.txt]] front back
    lindex [nfest::figure $front $back 10.0 85.0] 0
} -match dB -result 11.461

test nfest-1.5 {at 85 C the front end reads 3.01 dB, not the 2.6 dB of a 358 K reference} -body {
    lassign [nfest::terms [case noise_terms_85c.txt]] front back
    lindex [nfest::figure $front $back 10.0 85.0] 1
} -match dB -result 3.010

test nfest-1.6 {a front-end noise under the 50 ohm source's own at 85 C fails} -body {
    lassign [nfest::terms [case noise_terms.txt]] front back
    set front [expr {$front / 2.5}]
    nfest::figure $front $back 10.0 85.0
} -returnCodes error -match glob -result {*under the source's own*}

test nfest-2.1 {missing file} -body {
    nfest::terms [case no_such_terms.txt]
} -returnCodes error -match glob -result "*no_such_terms.txt: no such file"

test nfest-2.2 {garbled file} -body {
    nfest::terms [case noise_terms_garbled.txt]
} -returnCodes error -match glob -result "*noise_terms_garbled.txt:3: garbled line*"

test nfest-3.1 {post command without SIGNOFF_TEMP fails} -body {
    set saved [array get ::env SIGNOFF_TEMP]
    unset -nocomplain ::env(SIGNOFF_TEMP)
    set status [catch {exec [info nameofexecutable] $script noise_terms.txt tone_1g.txt -30} message]
    array set ::env $saved
    list $status [string match "*SIGNOFF_TEMP*" $message]
} -result {1 1}

test nfest-3.2 {post command reads the gain of the if file: 0.2 V peak at -30 dBm is 23.01 dB} -body {
    set ::env(SIGNOFF_DIR) [file join $here cases]
    set ::env(SIGNOFF_TEMP) 17
    set output [exec [info nameofexecutable] $script noise_terms.txt tone_1g.txt -30]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    lassign [nfest::terms [case noise_terms.txt]] front back
    set expected [lindex [nfest::figure $front $back 23.0103 17.0] 0]
    regexp {nf_ssb_db = (\S+)} $output -> printed
    expr {abs($printed - $expected) <= 0.01}
} -result 1

cleanupTests
