package require Tcl 8.6
package provide devices 1.0

namespace eval devices {
    namespace export readtable readlist column mean vce vbe gate figure main
}

proc devices::IsNumber {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# wrdata file written with wr_singlescale and wr_vecnames into {names columns}; time must not fall

proc devices::readtable {path {scale time}} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        set number 0
        while {[set length [gets $channel header]] >= 0} {
            incr number
            if {[string index [string trimleft $header] 0] ne "#"} {
                break
            }
        }
        if {$length < 0} {
            error "$path: empty, no header"
        }
        set names [regexp -all -inline {\S+} $header]
        if {[lindex $names 0] ne $scale || [llength $names] < 2} {
            error "$path: header \"[string range [string trim $header] 0 59]\" is not $scale and vector names"
        }
        set width [llength $names]
        set columns [lrepeat $width {}]
        set last -Inf
        while {[gets $channel line] >= 0} {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] == 0} {
                continue
            }
            if {[llength $fields] != $width} {
                error "$path:$number: [llength $fields] fields where the header has $width"
            }
            foreach field $fields {
                if {![IsNumber $field]} {
                    error "$path:$number: garbled field \"$field\""
                }
            }
            set time [expr {double([lindex $fields 0])}]
            if {$scale eq "time" && $time < $last} {
                error "$path:$number: time goes backwards"
            }
            set last $time
            set index 0
            foreach field $fields {
                lset columns $index end+1 [expr {double($field)}]
                incr index
            }
        }
    } finally {
        close $channel
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "$path: no samples"
    }
    return [list $names $columns]
}

# device list: a name and three nodes a line (c b e, or d g s), # comments

proc devices::readlist {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set devices {}
    set number 0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} {
                error "$path:$number: \"$line\" is not a name and three nodes"
            }
            lappend devices $fields
        }
    } finally {
        close $channel
    }
    if {[llength $devices] == 0} {
        error "$path: no devices"
    }
    return $devices
}

# a node's samples; ground reads as zeros
proc devices::column {table node} {
    lassign $table names columns
    if {$node in {0 gnd}} {
        return [lrepeat [llength [lindex $columns 0]] 0.0]
    }
    set index [lsearch -exact $names "v($node)"]
    if {$index < 0} {
        error "no column v($node)"
    }
    lindex $columns $index
}

# worst over devices, ties kept on the first
proc devices::Worst {results} {
    set worst {}
    foreach {name value} $results {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# largest value of a measure of each device's three nodes, from a time on and up to another
proc devices::Peak {table devices from measure {to Inf}} {
    set times [lindex $table 1 0]
    set results {}
    foreach device $devices {
        lassign $device name first second third
        set peak -Inf
        foreach time $times a [column $table $first] b [column $table $second] c [column $table $third] {
            if {$time >= $from && $time <= $to} {
                set peak [expr {max($peak, [apply $measure $a $b $c])}]
            }
        }
        if {$peak == -Inf} {
            error "no sample from [format %g $from] to [format %g $to] s"
        }
        lappend results $name $peak
    }
    Worst $results
}

# largest collector-emitter voltage
proc devices::vce {table devices {from -Inf} {to Inf}} {
    Peak $table $devices $from {{collector base emitter} {expr {$collector - $emitter}}} $to
}

# time-weighted mean of one node over a window, linear between samples
proc devices::mean {table node from to} {
    set times [lindex $table 1 0]
    if {!($to > $from)} {
        error [format "window %g to %g s is empty" $from $to]
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error [format "window %g to %g s is outside the data, %g to %g s" $from $to [lindex $times 0] [lindex $times end]]
    }
    set values [column $table $node]
    set area 0.0
    foreach time0 [lrange $times 0 end-1] time1 [lrange $times 1 end] value0 [lrange $values 0 end-1] value1 [lrange $values 1 end] {
        set start [expr {max($time0, $from)}]
        set stop [expr {min($time1, $to)}]
        if {$stop > $start} {
            set slope [expr {($value1 - $value0) / ($time1 - $time0)}]
            set area [expr {$area + ($value0 + $slope * (0.5 * ($start + $stop) - $time0)) * ($stop - $start)}]
        }
    }
    expr {$area / ($to - $from)}
}

# magnitude of the mean base-emitter voltage over a window
proc devices::vbe {table devices from to} {
    set results {}
    foreach device $devices {
        lassign $device name collector base emitter
        lappend results $name [expr {abs([mean $table $base $from $to] - [mean $table $emitter $from $to])}]
    }
    Worst $results
}

# largest gate-to-channel voltage, gate to drain or gate to source
proc devices::gate {table devices {from -Inf}} {
    Peak $table $devices $from {{drain gate source} {expr {max(abs($gate - $drain), abs($gate - $source))}}}
}

# one NAME=KIND:FILE:LIST[:FROM[:TO]] right-hand side, giving {device value}

proc devices::figure {expression {folder ""}} {
    set fields [split $expression :]
    set kind [lindex $fields 0]
    set forms {vce {2 4} vbe {4 4} gate {2 3}}
    if {![dict exists $forms $kind]} {
        error "unknown figure \"$kind\", expected vce, vbe or gate"
    }
    lassign [dict get $forms $kind] least most
    set count [expr {[llength $fields] - 1}]
    if {$count < $least || $count > $most} {
        error "$kind takes $kind:FILE:LIST[dict get {vce ?:FROM?:TO?? vbe :FROM:TO gate ?:FROM?} $kind]"
    }
    set times {}
    foreach field [lrange $fields 3 end] {
        if {![IsNumber $field]} {
            error "$kind: time \"$field\" is not a number"
        }
        lappend times [expr {double($field)}]
    }
    set path [lindex $fields 1]
    if {$folder ne ""} {
        set path [file join $folder $path]
    }
    variable tables
    if {![info exists tables($path)]} {
        set tables($path) [readtable $path]
    }
    set table $tables($path)
    set devices [readlist [lindex $fields 2]]
    if {[catch {$kind $table $devices {*}$times} result]} {
        error "$path: $result"
    }
    return $result
}

proc devices::main {arguments} {
    set folder ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    if {[llength $arguments] == 0} {
        puts stderr "devices: no figure asked, usage: tclsh meas/devices.tcl NAME=KIND:FILE:LIST\[:FROM\[:TO\]\] ..."
        return 2
    }
    set status 0
    foreach argument $arguments {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $argument -> name expression]} {
            puts stderr "devices: \"$argument\" is not NAME=EXPR"
            set status 1
            continue
        }
        if {[catch {figure $expression $folder} result]} {
            puts stderr "devices: $name: [string map {\n " "} $result]"
            set status 1
            continue
        }
        lassign $result device value
        puts [format "%s = %.5f" $name $value]
        puts "worst $name: $device"
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [devices::main $::argv]
}
