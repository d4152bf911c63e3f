package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set source [file join $root model germ_mix.va]
set meter [file join $root meas iftone.tcl]
source $meter

# uneven steps and no gain at 0 dB, so a swapped bit or a factor of 2 shows at some code
set gains {-1.90 -1.10 -0.25 0.35 1.20 2.05 2.70 3.60 4.35 5.25 5.95 6.90 7.70 8.45 9.40 10.30}

customMatch dB {apply {{expected actual} {expr {abs($actual - $expected) <= 0.1}}}}
customMatch gains {apply {{expected actual} {
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach want $expected got $actual {
        if {abs($got - $want) > 0.05} {
            return 0
        }
    }
    return 1
}}}

proc folder {} {
    close [file tempfile path germ_model]
    file delete $path
    file mkdir $path
    return $path
}

proc strip {text} {
    regsub -all {\x1b\[[0-9;]*m} $text ""
}

# the library that make builds, refused when missing or older than its source
proc built {} {
    set library [file join $::root build model germ_mix.osdi]
    if {![file exists $library]} {
        error "no model library $library, run make model"
    }
    if {[file mtime $library] < [file mtime $::source]} {
        error "$library is older than $::source, run make model"
    }
    return $library
}

proc compile {source library} {
    if {[catch {exec openvaf --target_cpu generic -o $library $source 2>@1} output]} {
        error "openvaf failed on $source: [strip $output]"
    }
    if {![file exists $library]} {
        error "openvaf wrote no $library"
    }
}

# deck lines around the fixture, the control lines last
proc deck {title settings card control} {
    join [list "* $title" ".param $settings" ".model mixer $card" \
        ".include [file join $::here cases model_fixture.spice]" \
        .control {*}$control .endc .end] \n
}

# The simulator steps at 0.1 ps and the data are resampled at 0.4 ps. At 0.5 ps the 85th
# harmonic of the switching lo folds onto the if bins, and interpolating from coarser steps
# blurs the switching edges.
proc transient {file stop} {
    list "tran 0.4p $stop 0.5n 0.1p" "linearize v(ifp) v(ifn)" "wrdata $file v(ifp,ifn)"
}

# one ngspice run in its own folder, failing on a bad exit, an error in the log, or a data
# file that is missing or ends before stop
proc simulate {folder text library files stop} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set numdgt=10"
    puts $channel "osdi $library"
    close $channel
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    close $channel

    set saved [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.spice > ngspice.log 2>@1} message]
    cd $saved
    set channel [open [file join $folder ngspice.log]]
    set log [read $channel]
    close $channel
    set tail [join [lrange [split [string trim $log] \n] end-9 end] \n]
    if {$status} {
        error "ngspice failed in $folder: $message\n$tail"
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $log line]} {
        error "ngspice reported \"[string trim $line]\" in $folder\n$tail"
    }

    foreach file $files {
        set path [file join $folder $file]
        lassign [iftone::readwave $path] times
        if {[lindex $times end] < $stop * (1.0 - 1e-9)} {
            error [format "%s ends at %g s, before %g s" $path [lindex $times end] $stop]
        }
    }
}

# figures of meas/iftone.tcl as a dict
proc measure {folder window figures} {
    set output [exec [info nameofexecutable] $::meter -window $window -dir $folder {*}$figures]
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "unread line from iftone: $line"
        }
        dict set values $name $value
    }
    return $values
}

# the intercept far above the tone, so compression stays below 0.001 dB
proc card {} {
    set card "germ_mix iip3_dbm=30 vdd=1.5"
    set code 0
    foreach gain $::gains {
        append card " gain${code}_db=$gain"
        incr code
    }
    return $card
}

# two-tone intercept
# The cubic also compresses each fundamental by 3 (X/A)^2, which reads the intercept 0.13 dB
# low with tones 20 dB below it and 0.013 dB low at 30 dB, hence -36 dBm.

test model-1.1 {tones 30 dB below a -6 dBm intercept read it back at code 0} -setup {
    set folder [folder]
} -body {
    set text [deck "mixer model, two tones at code 0" "rf_dbm=-36 tones=2 lo_dbm=0 code=0 vdd=1.5" \
        "germ_mix gain0_db=-3 iip3_dbm=-6 vdd=1.5" [transient two_tone.txt 10.5n]]
    simulate $folder $text [built] two_tone.txt 10.5e-9
    dict get [measure $folder 10e-9 [list iip3=iip3:two_tone.txt:1e9:1.1e9:-36]] iip3
} -cleanup {
    file delete -force $folder
} -match dB -result -6.0

# gain at every code

test model-2.1 {gain at each of the 16 codes from -30 dBm} -setup {
    set folder [folder]
} -body {
    set control {}
    set files {}
    set figures {}
    for {set code 0} {$code < 16} {incr code} {
        lappend control "alterparam code=$code" reset {*}[transient code$code.txt 1.5n]
        lappend files code$code.txt
        lappend figures gain$code=gain:code$code.txt:1e9:-30
    }
    set text [deck "mixer model, gain at every code" "rf_dbm=-30 tones=1 lo_dbm=0 code=0 vdd=1.5" \
        [card] $control]
    simulate $folder $text [built] $files 1.5e-9
    dict values [measure $folder 1e-9 $figures]
} -cleanup {
    file delete -force $folder
} -match gains -result $gains

test model-2.2 {every code pin at vdd/2 gives the mean of the sixteen gains in dB} -setup {
    set folder [folder]
} -body {
    set text [deck "mixer model, code pins at mid-supply" "rf_dbm=-30 tones=1 lo_dbm=0 code=-1 vdd=1.5" \
        [card] [transient middle.txt 1.5n]]
    simulate $folder $text [built] middle.txt 1.5e-9
    set gain [dict get [measure $folder 1e-9 [list gain=gain:middle.txt:1e9:-30]] gain]
    expr {abs($gain - [tcl::mathop::+ {*}$gains] / 16.0) <= 0.05}
} -cleanup {
    file delete -force $folder
} -result 1

# failures

test model-3.1 {a copy of the model with a misspelled variable fails to compile} -setup {
    set folder [folder]
} -body {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set broken [string map {"open_circuit / 100.0" "open_circiut / 100.0"} $text]
    if {$broken eq $text} {
        error "the copy of $source is not broken"
    }
    set channel [open [file join $folder broken.va] w]
    puts -nonewline $channel $broken
    close $channel
    compile [file join $folder broken.va] [file join $folder broken.osdi]
    simulate $folder [deck "mixer model, broken copy" "rf_dbm=-30 tones=1 lo_dbm=0 code=0 vdd=1.5" \
        germ_mix [transient tone.txt 1.5n]] [file join $folder broken.osdi] tone.txt 1.5e-9
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {openvaf failed on *broken.va: *open_circiut*}

test model-3.2 {a deck naming a module the library lacks fails} -setup {
    set folder [folder]
} -body {
    simulate $folder [deck "mixer model, unknown module" "rf_dbm=-30 tones=1 lo_dbm=0 code=0 vdd=1.5" \
        germ_mixer [transient tone.txt 1.5n]] [built] tone.txt 1.5e-9
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice failed in *}

test model-3.3 {a run that ends with an error in the log and no data fails} -setup {
    set folder [folder]
} -body {
    simulate $folder [deck "mixer model, misspelled output" "rf_dbm=-30 tones=1 lo_dbm=0 code=0 vdd=1.5" \
        germ_mix [list "tran 0.4p 1.5n 0.5n 0.1p" "wrdata tone.txt v(ifq,ifn)"]] [built] tone.txt 1.5e-9
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice reported "Error: no such vector ifq"*}

test model-3.4 {data that end before the stop time fail} -setup {
    set folder [folder]
} -body {
    simulate $folder [deck "mixer model, short run" "rf_dbm=-30 tones=1 lo_dbm=0 code=0 vdd=1.5" \
        germ_mix [transient tone.txt 1.2n]] [built] tone.txt 1.5e-9
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*tone.txt ends at 1.2e-09 s, before 1.5e-09 s}

cleanupTests
