package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file normalize [file join $here .. bench seq.tcl]]
source $script

proc output {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# an empty folder of its own under the system's temporary folder
proc scratch {} {
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    return $folder
}

# the command as signoff starts it, with a PATH of its own, giving {status stdout stderr}
proc command {path} {
    set folder [scratch]
    set status 0
    if {[catch {exec env PATH=$path SIGNOFF_DIR=$folder [info nameofexecutable] $::script \
            > [file join $folder stdout] 2> [file join $folder stderr]} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set result [list $status]
    foreach name {stdout stderr} {
        set channel [open [file join $folder $name]]
        lappend result [string trimright [read $channel] \n]
        close $channel
    }
    file delete -force $folder
    return $result
}

# reading the figures
test seq-1.1 {known output gives 3 failures} -body {
    seq::figure [output seq_known.txt] failures
} -result 3

test seq-1.2 {known output gives 2 reset unknowns} -body {
    seq::figure [output seq_known.txt] reset_unknowns
} -result 2

test seq-1.3 {a missing line fails} -body {
    seq::figure [output seq_missing.txt] reset_unknowns
} -returnCodes error -result {no reset_unknowns line}

test seq-1.4 {a garbled number fails} -body {
    seq::figure [output seq_garbled.txt] failures
} -returnCodes error -result {garbled line "failures = 1O"}

test seq-1.5 {a line printed twice fails} -body {
    seq::figure [output seq_twice.txt] failures
} -returnCodes error -result {failures printed 2 times}

test seq-1.6 {the other figure of a file with a garbled line still reads} -body {
    seq::figure [output seq_garbled.txt] reset_unknowns
} -result 0

# the command
test seq-2.1 {without iverilog the command fails and prints no figure} -setup {
    set empty [scratch]
} -body {
    command $empty
} -cleanup {
    file delete -force $empty
} -result {1 {} {seq: iverilog is not on the PATH}}

test seq-2.2 {without vvp the command fails after compiling and prints no figure} -setup {
    set tools [scratch]
    file link -symbolic [file join $tools iverilog] [lindex [auto_execok iverilog] 0]
} -body {
    command $tools
} -cleanup {
    file delete -force $tools
} -result {1 {} {seq: vvp is not on the PATH}}

test seq-2.3 {the sequencer benches print both figures} -body {
    lassign [command $env(PATH)] status output errors
    list $status [regexp {^failures = [0-9]+\nreset_unknowns = [0-9]+$} $output] $errors
} -result {0 1 {}}

cleanupTests
