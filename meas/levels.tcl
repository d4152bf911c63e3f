package require Tcl 8.6
package provide levels 1.0
source [file join [file dirname [file normalize [info script]]] devices.tcl]

namespace eval levels {
    namespace export step settle main
}

# magnitude of the change between the means of two windows
proc levels::step {table node before after} {
    expr {abs([devices::mean $table $node {*}$after] - [devices::mean $table $node {*}$before])}
}

# time after an edge until the column stays within a tolerance of its mean over a final window;
# a tolerance written as a percentage is taken of that mean
proc levels::settle {table node edge final tolerance} {
    set level [devices::mean $table $node {*}$final]
    if {[regexp {^(.*)%$} $tolerance -> share]} {
        if {![devices::IsNumber $share]} {
            error "\"$tolerance\" is not a tolerance"
        }
        set tolerance [expr {abs($level) * $share / 100.0}]
    } elseif {![devices::IsNumber $tolerance]} {
        error "\"$tolerance\" is not a tolerance"
    }
    set last $edge
    foreach time [lindex $table 1 0] value [devices::column $table $node] {
        if {$time > $edge && $time <= [lindex $final 1] && abs($value - $level) > $tolerance} {
            set last $time
        }
    }
    expr {$last - $edge}
}

# settling alone, printed under a name of the bench's choosing
proc levels::settleMain {arguments} {
    set usage "usage: tclsh meas/levels.tcl --settle NAME FILE NODE FINAL_FROM FINAL_TO EDGE TOLERANCE\[%\]"
    if {[llength $arguments] != 7} {
        puts stderr "levels: $usage"
        return 2
    }
    lassign $arguments name path node from to edge tolerance
    foreach value [list $from $to $edge [string trimright $tolerance %]] {
        if {![devices::IsNumber $value]} {
            puts stderr "levels: \"$value\" is not a number, $usage"
            return 2
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        set table [devices::readtable $path]
        set value [settle $table $node $edge [list $from $to] $tolerance]
    } message]} {
        puts stderr "levels: $path: $message"
        return 1
    }
    puts [format "%s = %.3f" $name [expr {1e9 * $value}]]
    return 0
}

proc levels::main {arguments} {
    if {[lindex $arguments 0] eq "--settle"} {
        return [settleMain [lrange $arguments 1 end]]
    }
    set usage "usage: tclsh meas/levels.tcl FILE NODE BEFORE_FROM BEFORE_TO AFTER_FROM AFTER_TO EDGE TOLERANCE"
    if {[llength $arguments] != 8} {
        puts stderr "levels: $usage"
        return 2
    }
    lassign $arguments path node from1 to1 from2 to2 edge tolerance
    foreach value [lrange $arguments 2 end] {
        if {![devices::IsNumber $value]} {
            puts stderr "levels: \"$value\" is not a number, $usage"
            return 2
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        set table [devices::readtable $path]
        set stepValue [step $table $node [list $from1 $to1] [list $from2 $to2]]
        set settleValue [settle $table $node $edge [list $from2 $to2] $tolerance]
    } message]} {
        puts stderr "levels: $path: $message"
        return 1
    }
    puts [format "step_mv = %.3f" [expr {1000.0 * $stepValue}]]
    puts [format "settle_ns = %.3f" [expr {1e9 * $settleValue}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [levels::main $::argv]
}
