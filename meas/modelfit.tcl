package require Tcl 8.6
package provide modelfit 1.0
source [file join [file dirname [file normalize [info script]]] iftone.tcl]
source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval modelfit {
    namespace export gains windows rising difference
}

# model gain per code: the IF path's AC gains moved so that code 15 reads the whole circuit's
# conversion gain
proc modelfit::gains {path conversion} {
    set ac [codes::gains $path]
    set offset [expr {$conversion - [lindex $ac end]}]
    lmap gain $ac {expr {$gain + $offset}}
}

# tone amplitude in consecutive windows, window k ending at first + k * period
proc modelfit::windows {wave frequency first period count window} {
    lassign $wave times values
    set amplitudes {}
    for {set k 0} {$k < $count} {incr k} {
        set end [expr {$first + $k * $period}]
        set index [lsearch -sorted -real -bisect $times [expr {$end + 1e-6 * $window}]]
        if {$index < 0 || abs([lindex $times $index] - $end) > 1e-3 * $window} {
            error [format "no sample at the end of window %d (%g s)" $k $end]
        }
        set slice [list [lrange $times 0 $index] [lrange $values 0 $index]]
        lappend amplitudes [iftone::amplitude $slice $frequency $window]
    }
    return $amplitudes
}

# steps from one code to the next that rise by at least the threshold
proc modelfit::rising {gains threshold} {
    set count 0
    foreach low [lrange $gains 0 end-1] high [lrange $gains 1 end] {
        if {$high - $low >= $threshold} {
            incr count
        }
    }
    return $count
}

proc modelfit::difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "[llength $first] gains against [llength $second]"
    }
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}
