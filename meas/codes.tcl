package require Tcl 8.6
package provide codes 1.0
source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval codes {
    namespace export gains range steps main
}

# table of code and gain in dB into a list of gains, codes 0 to 15 each once
proc codes::gains {path} {
    lassign [devices::readtable $path code] names columns
    if {[llength $names] != 2} {
        error "$path: [llength $names] columns, expected code and gain"
    }
    lassign $columns codeColumn gainColumn
    set gains [dict create]
    foreach code $codeColumn gain $gainColumn {
        if {$code != round($code) || $code < 0 || $code > 15} {
            error "$path: code [format %g $code] is not a whole number from 0 to 15"
        }
        set code [expr {int(round($code))}]
        if {[dict exists $gains $code]} {
            error "$path: code $code appears twice"
        }
        dict set gains $code $gain
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $gains $code]} {
            error "$path: code $code is missing"
        }
    }
    lmap code [lsort -integer [dict keys $gains]] {dict get $gains $code}
}

proc codes::range {gains} {
    expr {[lindex $gains end] - [lindex $gains 0]}
}

# smallest rise from one code to the next; negative when gain falls somewhere
proc codes::steps {gains} {
    set smallest Inf
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        set smallest [expr {min($smallest, $high - $low)}]
    }
    return $smallest
}

proc codes::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "codes: usage: tclsh meas/codes.tcl FILE"
        return 2
    }
    set path [lindex $arguments 0]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {gains $path} gains]} {
        puts stderr "codes: $gains"
        return 1
    }
    puts [format "range_db = %.4f" [range $gains]]
    puts [format "step_min_db = %.4f" [steps $gains]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [codes::main $::argv]
}
