package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]

# known misses, a name and a reason per line
set misses [dict create]
set listFails 0
if {[catch {open [file join $folder known_misses.txt]} listChannel]} {
    puts "known misses cannot be read: $listChannel"
    incr listFails
} else {
    set lineNumber 0
    while {[gets $listChannel line] >= 0} {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name $reason
        } else {
            puts "known_misses.txt:$lineNumber: $line has no reason"
            incr listFails
        }
    }
    close $listChannel
}

# record every test through a wrapper on tcltest::test
proc record {name outcome} {
    lappend ::outcomes $name $outcome
}

proc refuseExit {args} {
    error "test file called exit"
}

set outcomes {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $folder *.test]] {
    set child [interp create]
    $child eval [list set ::argv $argv]
    $child eval [list set ::argc [llength $argv]]
    $child eval [list set ::argv0 $file]
    $child hide exit
    $child alias exit refuseExit
    $child alias ::record record

    # the wrapper tells the outcome from tcltest's own counters
    set code [catch {
        $child eval {
            package require tcltest 2.5
            rename ::tcltest::test ::tcltest::RecordedTest
            proc ::tcltest::test {name args} {
                variable numTests
                set failed $numTests(Failed)
                set skipped $numTests(Skipped)
                set code [catch {uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]} result options]
                if {$numTests(Failed) > $failed} {
                    ::record $name failed
                } elseif {$numTests(Skipped) > $skipped} {
                    ::record $name skipped
                } else {
                    ::record $name passed
                }
                return -options $options $result
            }
        }
        $child eval [list source $file]
    } message]
    if {$code} {
        puts "[file tail $file] could not be sourced: $message"
        lappend broken [file tail $file]
    }
    interp delete $child
}

# summary
set passed 0
set failed 0
set runFails [expr {$listFails + [llength $broken]}]
set seen [dict create]
foreach {name outcome} $outcomes {
    dict set seen $name $outcome
    switch -- $outcome {
        passed {
            incr passed
            if {[dict exists $misses $name]} {
                puts "listed miss now passes: $name"
                incr runFails
            }
        }
        failed {
            incr failed
            if {[dict exists $misses $name]} {
                puts "known miss: $name ([dict get $misses $name])"
            } else {
                puts "failed: $name"
                incr runFails
            }
        }
    }
}
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "listed miss did not run: $name"
        incr runFails
    }
}

# a file that could not be sourced counts as one failure
incr failed [llength $broken]
puts "$passed passed, $failed failed"
exit [expr {$runFails > 0}]
