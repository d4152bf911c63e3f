package require Tcl 8.6

namespace eval flowreport {}

proc flowreport::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }
    return $text
}

# worst slack of an endpoint table (report_checks -format end)
proc flowreport::slack {path} {
    set worst ""
    set lineNumber 0
    set inTable 0
    foreach line [split [slurp $path] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line]} {
            set inTable 0
            continue
        }
        if {!$inTable} {
            if {[regexp {^-+$} $line]} {
                set inTable 1
            } elseif {![regexp {^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$} $line]} {
                error "$path:$lineNumber: unexpected line \"$line\""
            }
            continue
        }
        if {![regexp {^\S+(?: \(\S+\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> required arrival slack state]
                || ![string is double -strict $required] || ![string is double -strict $arrival]
                || ![string is double -strict $slack]} {
            error "$path:$lineNumber: garbled line \"$line\""
        }

        # a slack that rounds to zero must agree with its verdict
        if {($state eq "MET") != ($slack >= 0)} {
            error "$path:$lineNumber: slack $slack is marked $state"
        }

        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "$path: no endpoints"
    }
    return $worst
}

# one number from the flow's metrics (JSON written by ORFS)
proc flowreport::metric {path key} {
    set text [string trim [slurp $path]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "$path: not a whole JSON object"
    }
    set pattern "\"[regsub -all {[][{}()*+?.\\^$|]} $key {\\&}]\"\\s*:\\s*(\[^,\}\\s\]*)"
    set values [lsort -unique [lmap {- value} [regexp -all -inline $pattern $text] {set value}]]
    if {[llength $values] == 0} {
        error "$path: no $key"
    }
    if {[llength $values] > 1} {
        error "$path: $key has several values ([join $values {, }])"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value]} {
        error "$path: $key is \"$value\", not a number"
    }
    return $value
}

# violations left by the detailed router
proc flowreport::violations {path} {
    set count [metric $path detailedroute__route__drc_errors]
    if {![string is entier -strict $count] || $count < 0} {
        error "$path: violation count \"$count\" is not a count"
    }
    return $count
}

# markers in a KLayout report database
proc flowreport::markers {path} {
    set text [string trim [slurp $path]]
    if {![regexp {^(<\?xml[^>]*\?>\s*)?<report-database>} $text]
            || ![string match *</report-database> $text]} {
        error "$path: not a whole KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "$path: no items"
    }
    set count [regexp -all {<item>} $items]
    if {[regexp -all {</item>} $items] != $count} {
        error "$path: unbalanced items"
    }
    return $count
}
