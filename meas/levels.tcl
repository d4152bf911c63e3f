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

# the step and the settling after it, or with --settle NAME the settling alone under that name
proc levels::main {arguments} {
    set name ""
    if {[lindex $arguments 0] eq "--settle"} {
        set arguments [lassign [lrange $arguments 1 end] name]
        set usage "usage: tclsh meas/levels.tcl --settle NAME FILE NODE FINAL_FROM FINAL_TO EDGE TOLERANCE\[%\]"
        set count 6
    } else {
        set usage "usage: tclsh meas/levels.tcl FILE NODE BEFORE_FROM BEFORE_TO AFTER_FROM AFTER_TO EDGE TOLERANCE"
        set count 8
    }
    if {[llength $arguments] != $count || ($count == 6 && $name eq "")} {
        puts stderr "levels: $usage"
        return 2
    }
    set numbers [lrange $arguments 2 end]
    if {$name ne ""} {
        lset numbers end [string trimright [lindex $numbers end] %]
    }
    foreach value $numbers {
        if {![devices::IsNumber $value]} {
            puts stderr "levels: \"$value\" is not a number, $usage"
            return 2
        }
    }
    set path [lindex $arguments 0]
    set node [lindex $arguments 1]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        set table [devices::readtable $path]
        if {$name eq ""} {
            lassign [lrange $arguments 2 end] from1 to1 from2 to2 edge tolerance
            set stepValue [step $table $node [list $from1 $to1] [list $from2 $to2]]
            set settleValue [settle $table $node $edge [list $from2 $to2] $tolerance]
        } else {
            lassign [lrange $arguments 2 end] from to edge tolerance
            set settleValue [settle $table $node $edge [list $from $to] $tolerance]
        }
    } message]} {
        puts stderr "levels: $path: $message"
        return 1
    }
    if {$name eq ""} {
        puts [format "step_mv = %.3f" [expr {1000.0 * $stepValue}]]
        set name settle_ns
    }
    puts [format "%s = %.3f" $name [expr {1e9 * $settleValue}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [levels::main $::argv]
}
