package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. meas iftone.tcl]]
source $script

proc case {name} {
    file join $::here cases $name
}

# readings within 0.1 dB of the known value
customMatch dB {apply {{expected actual} {expr {abs($actual - $expected) <= 0.1}}}}

# post command as signoff starts it, giving {status stdout stderr}
proc post {args} {
    close [file tempfile outPath]
    close [file tempfile errorPath]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args > $outPath 2> $errorPath} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set result [list $status]
    foreach path [list $outPath $errorPath] {
        set channel [open $path]
        lappend result [string trimright [read $channel] \n]
        close $channel
        file delete $path
    }
    return $result
}

# single tone, 0.2 V peak over the last 1.5 ns
test tone-1.1 {0.2 V peak reads -6.99 dBm into 100 ohm} -body {
    iftone::tone [case tone_1g.txt] 1e9
} -match dB -result -6.9897

test tone-1.2 {the same tone into 50 ohm is 3 dB higher} -body {
    iftone::tone [case tone_1g.txt] 1e9 1e-9 50
} -match dB -result -3.9794

test peak-1.1 {0.2 V peak reads 200 mV, within 1 mV} -body {
    expr {abs([iftone::peak [case tone_1g.txt] 1e9] - 200.0) <= 1.0}
} -result 1

test peak-1.2 {93 GHz feedthrough of 0.5 V peak reads 500 mV beside the if, within 5 mV} -body {
    expr {abs([iftone::peak [case lo_feed.txt] 93e9] - 500.0) <= 5.0}
} -result 1

test tone-1.3 {amplitude is in volts peak} -body {
    set amplitude [iftone::amplitude [iftone::readwave [case tone_1g.txt]] 1e9 1e-9]
    expr {abs($amplitude - 0.2) < 0.002}
} -result 1

test tone-1.4 {window over the whole file takes in the first 0.5 ns at 0.1 V} -body {
    iftone::tone [case tone_1g.txt] 1e9 2e-9
} -match dB -result -8.1497

test tone-1.5 {2 GHz harmonic at 10 mV} -body {
    iftone::tone [case tone_1g.txt] 2e9
} -match dB -result -33.0103

# lo feedthrough beside the if
test feed-2.1 {1 GHz at 20 mV is read beside 0.5 V at 93 GHz} -body {
    iftone::tone [case lo_feed.txt] 1e9
} -match dB -result -26.9897

test feed-2.2 {93 GHz feedthrough at 0.5 V} -body {
    iftone::tone [case lo_feed.txt] 93e9
} -match dB -result 0.9691

# two tones 100 MHz apart
test iip3-3.1 {intercept of -8 dBm from a 10 ns window} -body {
    iftone::iip3 [case two_tone.txt] 1e9 1.1e9 -28 10e-9
} -match dB -result -8.0

test iip3-3.2 {upper third-order product at 0.5 mV} -body {
    iftone::tone [case two_tone.txt] 1.2e9 10e-9
} -match dB -result -59.0309

test iip3-3.3 {a 1 ns window puts 1.1 GHz between bins} -body {
    iftone::iip3 [case two_tone.txt] 1e9 1.1e9 -28 1e-9
} -returnCodes error -match glob -result {*two_tone.txt: 1.1e+09 Hz is not on a bin of the 1e-09 s window*}

# gain and compression
test gain-4.1 {gain is the tone power less the input power} -body {
    iftone::gain [case tone_1g.txt] 1e9 -20
} -match dB -result 13.0103

test gain-4.2 {compression where the large run has the larger gain} -body {
    iftone::compression [case lo_feed.txt] -30 [case tone_1g.txt] -14 1e9
} -match dB -result 4.0

test gain-4.3 {compression where the large run has the smaller gain} -body {
    iftone::compression [case lo_feed.txt] -30 [case tone_1g.txt] -8 1e9
} -match dB -result 2.0

test gain-4.4 {compression does not depend on the order of the runs} -body {
    iftone::compression [case tone_1g.txt] -14 [case lo_feed.txt] -30 1e9
} -match dB -result 4.0

# worst corner
test worst-5.1 {min with the lower value first} -body {
    iftone::worst {tt 6.5 slow_hot 7.2} min
} -result {tt 6.5}

test worst-5.2 {min with the lower value last} -body {
    iftone::worst {tt 7.2 slow_hot 6.5} min
} -result {slow_hot 6.5}

test worst-5.3 {max with the higher value first} -body {
    iftone::worst {tt 34.1 fast_cold -2.0} max
} -result {tt 34.1}

test worst-5.4 {max with the higher value last} -body {
    iftone::worst {tt -2.0 fast_cold 34.1} max
} -result {fast_cold 34.1}

test worst-5.5 {four corners with negative values} -body {
    list [iftone::worst {tt -7.1 slow_cold -8.4 slow_hot -9.0 fast_cold -6.2} min] \
        [iftone::worst {tt -7.1 slow_cold -8.4 slow_hot -9.0 fast_cold -6.2} max]
} -result {{slow_hot -9.0} {fast_cold -6.2}}

test worst-5.6 {empty dict fails} -body {
    iftone::worst {} min
} -returnCodes error -result {no corners to choose from}

test worst-5.7 {unknown sense fails} -body {
    iftone::worst {tt 1 slow_hot 2} mean
} -returnCodes error -result {unknown sense "mean", expected min or max}

test worst-5.8 {value that is not a number fails} -body {
    iftone::worst {tt 1 slow_hot n/a} max
} -returnCodes error -result {corner slow_hot has a value "n/a" that is not a number}

test worst-5.9 {list that is not a dict fails} -body {
    iftone::worst {tt 1 slow_hot} max
} -returnCodes error -result {values are not a dict of corner and value}

# bad windows and inputs
test input-6.1 {window that is not on a bin} -body {
    iftone::tone [case tone_1g.txt] 1e9 1.25e-9
} -returnCodes error -match glob -result {*tone_1g.txt: 1e+09 Hz is not on a bin of the 1.25e-09 s window (1.25 periods)}

test input-6.2 {window longer than the file} -body {
    iftone::tone [case tone_1g.txt] 1e9 3e-9
} -returnCodes error -match glob -result {*tone_1g.txt: window of 3e-09 s is longer than the data, which spans 2e-09 s}

test input-6.3 {missing file} -body {
    iftone::tone [case missing.txt] 1e9
} -returnCodes error -match glob -result {*cases/missing.txt: no such file}

test input-6.4 {file with no samples} -body {
    iftone::tone [case empty.txt] 1e9
} -returnCodes error -match glob -result {*cases/empty.txt: empty, no samples}

test input-6.5 {garbled value} -body {
    iftone::tone [case garbled.txt] 1e9
} -returnCodes error -match glob -result {*cases/garbled.txt:6: garbled line "4.0000000000e-12 6.2x79e-02"}

test input-6.6 {line cut after the time} -body {
    iftone::tone [case truncated.txt] 1e9
} -returnCodes error -match glob -result {*cases/truncated.txt:9: garbled line "7.0000000000e-12"}

test input-6.7 {time that goes backwards} -body {
    iftone::tone [case backwards.txt] 1e9
} -returnCodes error -match glob -result {*cases/backwards.txt:8: time goes backwards}

test input-6.8 {frequency that is not a number} -body {
    iftone::figure tone:tone_1g.txt:1GHz 1e-9 100 [file join $here cases]
} -returnCodes error -result {FREQ "1GHz" is not a number}

test input-6.9 {wrong number of fields} -body {
    iftone::figure gain:tone_1g.txt:1e9
} -returnCodes error -result {gain takes gain:FILE:FREQ:PIN_DBM}

# command line
test post-7.1 {figures print with four decimals} -body {
    post -dir [file join $here cases] if_dbm=tone:tone_1g.txt:1e9 cg_db=gain:tone_1g.txt:1e9:-20
} -result [list 0 "if_dbm = -6.9897\ncg_db = 13.0103" {}]

test post-7.2 {window and load options} -body {
    post -window 10e-9 -load 50 -dir [file join $here cases] iip3_dbm=iip3:two_tone.txt:1e9:1.1e9:-28 \
        im3_dbm=tone:two_tone.txt:0.9e9
} -result [list 0 "iip3_dbm = -8.0000\nim3_dbm = -43.9794" {}]

test post-7.3 {relative files are read from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $here cases]
} -body {
    post lo_leak_dbm=tone:lo_feed.txt:93e9 comp_db=compression:lo_feed.txt:-30:tone_1g.txt:-8:1e9
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result [list 0 "lo_leak_dbm = 0.9691\ncomp_db = 2.0000" {}]

test post-7.4 {a failed figure prints one error line and no value} -body {
    lassign [post -dir [file join $here cases] good=tone:tone_1g.txt:1e9 bad=tone:missing.txt:1e9] \
        status output errors
    list $status $output [llength [split $errors \n]] [string match {iftone: bad: *missing.txt: no such file} $errors]
} -result {1 {good = -6.9897} 1 1}

test post-7.5 {unknown option fails with the usage} -body {
    lassign [post -windows 1e-9 x=tone:tone_1g.txt:1e9] status output errors
    list $status $output [string match {iftone: unknown option -windows, usage: *} $errors]
} -result {2 {} 1}

test post-7.6 {argument that is not NAME=EXPR fails} -body {
    post -dir [file join $here cases] tone:tone_1g.txt:1e9
} -result {1 {} {iftone: "tone:tone_1g.txt:1e9" is not NAME=EXPR}}

test settle-1.1 {a tone that doubles at 4 ns settles to 0.5 dB 3.9 ns after an edge at 1 ns} -body {
    expr {abs([iftone::settle [case tone_step.txt] 1e9 1e-9 0.5] - 3.9) < 1e-6}
} -result 1

test settle-1.2 {with the edge at 3 ns it settles 1.9 ns after it} -body {
    expr {abs([iftone::settle [case tone_step.txt] 1e9 3e-9 0.5] - 1.9) < 1e-6}
} -result 1

test settle-1.6 {to 1 dB it settles one window step earlier, 3.8 ns after the edge} -body {
    expr {abs([iftone::settle [case tone_step.txt] 1e9 1e-9 1] - 3.8) < 1e-6}
} -result 1

test settle-1.3 {a tolerance of 7 dB takes in every window: one window after the edge} -body {
    expr {abs([iftone::settle [case tone_step.txt] 1e9 1e-9 7] - 1.0) < 1e-6}
} -result 1

test settle-1.4 {an edge with no whole window after it fails} -body {
    iftone::settle [case tone_step.txt] 1e9 7.5e-9 0.5
} -returnCodes error -match glob -result {*leaves no whole window*}

test settle-1.7 {a tone still growing at the end of the data fails} -body {
    iftone::settle [case tone_ramp.txt] 1e9 1e-9 0.5
} -returnCodes error -match glob -result {*not settled 2 ns before the end*}

test settle-1.8 {an end time leaves out a later cut: 3.9 ns as without the cut} -body {
    expr {abs([iftone::settle [case tone_step_cut.txt] 1e9 1e-9 0.5 1e-9 100.0 8e-9] - 3.9) < 1e-6}
} -result 1

test settle-1.9 {without the end time the cut tone has no final amplitude} -body {
    iftone::settle [case tone_step_cut.txt] 1e9 1e-9 0.5
} -returnCodes error -match glob -result {*no tone at the end of the run}

test settle-1.10 {an end time past the data fails} -body {
    iftone::settle [case tone_step.txt] 1e9 1e-9 0.5 1e-9 100.0 9e-9
} -returnCodes error -match glob -result {*end at 9e-09 s is outside the data*}

test settle-1.11 {an end one window after the edge leaves nothing settled} -body {
    iftone::settle [case tone_step.txt] 1e9 1e-9 0.5 1e-9 100.0 3e-9
} -returnCodes error -match glob -result {*not settled 2 ns before the end*}

test settle-1.12 {the post command takes the end as a fifth field} -body {
    lassign [post -dir [file join $here cases] s=settle:tone_step_cut.txt:1e9:1e-9:0.5:8e-9] status output
    list $status [expr {abs([lindex $output 2] - 3.9) < 1e-4}]
} -result {0 1}

test settle-1.5 {a missing file fails} -body {
    iftone::settle [case no_such_tone.txt] 1e9 1e-9 0.5
} -returnCodes error -match glob -result {*no such file}

cleanupTests
