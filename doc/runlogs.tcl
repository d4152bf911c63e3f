package require Tcl 8.6

namespace eval runlogs {}

# "name = number" lines of one run folder's logs, the last value of a name winning
proc runlogs::figures {folder} {
    set values [dict create]
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
        close $channel
    }
    return $values
}
