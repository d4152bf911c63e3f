package require Tcl 8.6
package provide nfest 1.0

# Single-sideband noise figure estimate of the mixer, from two .noise runs and the conversion gain:
#   F = 2 Ffe + Nback / (G k T0),  Ffe = 1 + (vin^2 - 4 k T Rs) / (4 k T0 Rs),  Nback = vout^2 / Rload
# vin is the front end's noise referred to the rf source (quad held switched, at the rf), counted
# twice because the signal and image bands both reach the if; vout is the output noise at the if
# with the quad at its crossing point, where its own noise is highest; G is the conversion gain.
# The source resistor makes its noise at the simulation's temperature T, while noise figure is
# defined against a source at T0 = 290 K, so the source's own share is taken out at T.

source [file join [file dirname [file normalize [info script]]] iftone.tcl]

namespace eval nfest {
    namespace export terms figure main
    variable boltzmann 1.380649e-23
}

# {front back} from the deck's file of "name value" lines
proc nfest::terms {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set values [dict create]
    set number 0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            if {[string index [string trimleft $line] 0] eq "#"} {
                continue
            }
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
                error "$path:$number: garbled line \"$line\""
            }
            dict set values {*}$line
        }
    } finally {
        close $channel
    }
    foreach name {front_end_v2_per_hz back_end_v2_per_hz} {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
        if {!([dict get $values $name] > 0)} {
            error "$path: $name is not positive"
        }
    }
    list [dict get $values front_end_v2_per_hz] [dict get $values back_end_v2_per_hz]
}

# {nf_db front_end_nf_db back_end_share} for gain in dB, simulation temperature in C
proc nfest::figure {front back gainDb temperature {source 50.0} {load 100.0}} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set kt0 [expr {$boltzmann * 290.0}]
    set added [expr {$front - 4.0 * $kt * $source}]
    if {$added < 0} {
        error "front-end noise under the source's own at [format %g $temperature] C"
    }
    set frontFactor [expr {1.0 + $added / (4.0 * $kt0 * $source)}]
    set backTerm [expr {$back / $load / (10.0 ** ($gainDb / 10.0) * $kt0)}]
    set factor [expr {2.0 * $frontFactor + $backTerm}]
    list [expr {10.0 * log10($factor)}] [expr {10.0 * log10($frontFactor)}] [expr {$backTerm / $factor}]
}

proc nfest::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh meas/nfest.tcl TERMS_FILE IF_FILE PIN_DBM (temperature from SIGNOFF_TEMP)"
        return 2
    }
    lassign $arguments termsPath ifPath input
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        puts stderr "nfest: SIGNOFF_TEMP is not set to a temperature"
        return 1
    }
    if {[catch {
        lassign [terms [file join $folder $termsPath]] front back
        set gain [iftone::gain [file join $folder $ifPath] 1e9 $input]
        figure $front $back $gain $::env(SIGNOFF_TEMP)
    } result]} {
        puts stderr "nfest: $result"
        return 1
    }
    lassign $result nf frontNf share
    puts [format "nf_ssb_db = %.3f" $nf]
    puts [format "front_end_nf_db = %.3f" $frontNf]
    puts [format "back_end_share = %.3f" $share]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [nfest::main $::argv]
}
