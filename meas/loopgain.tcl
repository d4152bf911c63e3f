package require Tcl 8.6
package provide loopgain 1.0

# Loop gain from a break with two injections: run 1 puts 1 V in series (v(y) - v(x) = 1, x on the
# driving side), run 2 injects 1 A into x with the series source at 0 V. The file holds
# frequency, re/im of v(x) in run 1 and re/im of the series source's current in run 2
# (ngspice's sign, from y through the source to x). Then
#   Tv = -vx / (1 + vx),  Ti = -(1 + ix) / ix,  T = (Tv Ti - 1) / (Tv + Ti + 2)
# written as T = (Tv (1 + ix) + ix) / (1 - ix (1 + Tv)), which needs no division by ix.

namespace eval loopgain {
    namespace export read combine margin peak main
}

proc loopgain::IsNumber {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# {frequency vxRe vxIm ixRe ixIm} rows; a first line of names is allowed
proc loopgain::read {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set rows {}
    set number 0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {$number == 1 && [llength $fields] && ![IsNumber [lindex $fields 0]]} {
                continue
            }
            if {[llength $fields] != 5} {
                error "$path:$number: expected 5 columns, found [llength $fields]"
            }
            foreach field $fields {
                if {![IsNumber $field]} {
                    error "$path:$number: \"$field\" is not a number"
                }
            }
            lappend rows [lmap field $fields {expr {double($field)}}]
        }
    } finally {
        close $channel
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two frequencies"
    }
    return $rows
}

proc loopgain::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loopgain::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# {frequency magnitude phaseDegrees} rows, phase unwrapped from the first frequency
proc loopgain::combine {rows} {
    set result {}
    set previous ""
    foreach row $rows {
        lassign $row frequency vr vi ir ii
        set vx [list $vr $vi]
        set ix [list $ir $ii]
        set tv [Divide [list [expr {-$vr}] [expr {-$vi}]] [list [expr {1.0 + $vr}] $vi]]
        lassign $tv tr ti
        set numerator [Multiply $tv [list [expr {1.0 + $ir}] $ii]]
        set numerator [list [expr {[lindex $numerator 0] + $ir}] [expr {[lindex $numerator 1] + $ii}]]
        set denominator [Multiply $ix [list [expr {$tr + 1.0}] $ti]]
        set denominator [list [expr {1.0 - [lindex $denominator 0]}] [expr {-[lindex $denominator 1]}]]
        lassign [Divide $numerator $denominator] gr gi
        set phase [expr {atan2($gi, $gr) * 180.0 / acos(-1.0)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        set previous $phase
        lappend result [list $frequency [expr {hypot($gr, $gi)}] $phase]
    }
    return $result
}

# worst phase margin over every unity-gain crossing, interpolated in log frequency: {pm ugf}
proc loopgain::margin {gains} {
    if {[lindex $gains 0 1] <= 1.0} {
        error "the loop gain is not above 1 at the lowest frequency"
    }
    set worst ""
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        lassign $low f1 m1 p1
        lassign $high f2 m2 p2
        if {($m1 - 1.0) * ($m2 - 1.0) > 0 || $m1 == $m2} {
            continue
        }
        set share [expr {log($m1) / (log($m1) - log($m2))}]
        set frequency [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        set phase [expr {$p1 + $share * ($p2 - $p1)}]
        set pm [expr {180.0 + $phase}]
        if {$worst eq "" || $pm < [lindex $worst 0]} {
            set worst [list $pm $frequency]
        }
    }
    if {$worst eq ""} {
        error "the loop gain never falls to 1 over the swept band"
    }
    return $worst
}

# largest magnitude over the swept band, for a loop that must stay under 1 everywhere (a
# self-biased reference's positive feedback): {magnitude frequency}
proc loopgain::peak {gains} {
    set best ""
    foreach row $gains {
        lassign $row frequency magnitude
        if {$best eq "" || $magnitude > [lindex $best 0]} {
            set best [list $magnitude $frequency]
        }
    }
    return $best
}

proc loopgain::main {arguments} {
    set mode margin
    if {[lindex $arguments 0] eq "--peak"} {
        set mode peak
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh meas/loopgain.tcl ?--peak? FILE (read in \$SIGNOFF_DIR when relative)"
        return 2
    }
    set path [lindex $arguments 0]
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {$mode [combine [read $path]]} result]} {
        puts stderr "loopgain: $result"
        return 1
    }
    lassign $result value frequency
    if {$mode eq "peak"} {
        puts [format "peak_db = %.3f" [expr {20.0 * log10($value)}]]
        puts [format "peak_mhz = %.3f" [expr {$frequency / 1e6}]]
    } else {
        puts [format "pm_deg = %.3f" $value]
        puts [format "ugf_mhz = %.3f" [expr {$frequency / 1e6}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [loopgain::main $::argv]
}
