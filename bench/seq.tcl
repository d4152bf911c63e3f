package require Tcl 8.6

namespace eval seq {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {failures reset_unknowns}
}

# one "NAME = COUNT" line in the simulation output

proc seq::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\s*=" $line]} {
            continue
        }
        if {![regexp "^$name = (\[0-9\]+)\\s*\$" $line -> value]} {
            error "garbled line \"$line\""
        }
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "no $name line"
    }
    if {[llength $found] > 1} {
        error "$name printed [llength $found] times"
    }
    return [scan [lindex $found 0] %d]
}

proc seq::tool {log args} {
    set name [lindex $args 0]
    if {[auto_execok $name] eq ""} {
        error "$name is not on the PATH"
    }
    if {[catch {exec {*}$args 2>@1} output]} {
        set channel [open $log a]
        puts $channel $output
        close $channel
        error "$name failed, see $log"
    }
    return $output
}

proc seq::simulate {folder top} {
    variable root
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    file delete $image $log
    tool $log iverilog -g2012 -s $top -o $image \
        [file join $root rtl germ_seq.sv] [file join $root bench $top.sv]
    set output [tool $log vvp -n $image]
    set channel [open $log a]
    puts $channel $output
    close $channel
    return $output
}

proc seq::main {} {
    variable root
    variable names
    set folder [file join $root build seq]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    file mkdir $folder

    if {[catch {
        set text [simulate $folder germ_seq_tb]\n[simulate $folder germ_seq_reset_tb]
    } message]} {
        puts stderr "seq: $message"
        return 1
    }

    set status 0
    foreach name $names {
        if {[catch {figure $text $name} value]} {
            puts stderr "seq: $value"
            set status 1
        } else {
            puts "$name = $value"
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [seq::main]
}
