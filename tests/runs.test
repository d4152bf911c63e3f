package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file normalize [file join $here .. bench runs.tcl]]

set scratch [file join [file dirname $here] build tests runs-[pid]]
file mkdir $scratch

# a case deck run through the command benches' own runner, in a folder of its own
proc inner {name} {
    set folder [file join $::scratch [file rootname $name]]
    file mkdir $folder
    file copy -force [file join $::here cases $name] $folder
    runs::ngspice $folder [file join $folder $name]
}

test runs-1.1 {a clean deck runs and logs its time} -body {
    inner runs_clean.sp
    file exists [file join $scratch runs_clean seconds.txt]
} -result 1

test runs-2.1 {an undefined parameter voids the run} -body {
    inner runs_undefined.sp
} -returnCodes error -match glob -result {*rval*}

test runs-2.2 {a line that ngspice drops voids the run} -body {
    inner runs_ignored.sp
} -returnCodes error -match glob -result {*nusual leading characters*}

test runs-2.3 {an incomplete measure that ngspice ignores voids the run} -body {
    inner runs_meas_ignored.sp
} -returnCodes error -match glob -result {*ignored*}

test runs-2.4 {an unknown command voids the run, though ngspice exits 0} -body {
    inner runs_command.sp
} -returnCodes error -match glob -result {*frobnicate: no such command*}

test runs-2.5 {an include file that cannot be opened voids the run} -body {
    inner runs_include.sp
} -returnCodes error -match glob -result {*runs_no_such_file*}

test runs-2.6 {a subcircuit called with the wrong node count voids the run} -body {
    inner runs_subckt.sp
} -returnCodes error -match glob -result {*Too few parameters for subcircuit*}

test runs-2.7 {a failed measure voids the run, though ngspice exits 0} -body {
    inner runs_measure.sp
} -returnCodes error -match glob -result {*measure*}

test runs-3.1 {a deck that is not there fails} -body {
    runs::ngspice $scratch [file join $scratch runs_no_such_deck.sp]
} -returnCodes error -match glob -result {*ngspice*}

file delete -force $scratch
cleanupTests
