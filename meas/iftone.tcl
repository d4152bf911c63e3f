package require Tcl 8.6
package provide iftone 1.0

namespace eval iftone {
    namespace export readwave amplitude dbm tone peak gain compression iip3 settle figure worst main
}

proc iftone::IsNumber {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

proc iftone::Number {text what} {
    if {![IsNumber $text]} {
        error "$what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# wrdata file into {times values}

proc iftone::readwave {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot open ($channel)"
    }

    set times {}
    set values {}
    set number 0
    try {
        while {[gets $channel line] >= 0} {
            incr number
            if {[string index [string trimleft $line] 0] eq "#"} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            set good [expr {[llength $fields] >= 2}]
            foreach field $fields {
                if {![IsNumber $field]} {
                    set good 0
                }
            }
            if {!$good} {
                error "$path:$number: garbled line \"[string range [string trim $line] 0 59]\""
            }
            lassign $fields time value
            set time [expr {double($time)}]
            if {[llength $times] && $time < [lindex $times end]} {
                error "$path:$number: time goes backwards"
            }
            lappend times $time
            lappend values [expr {double($value)}]
        }
    } finally {
        close $channel
    }

    if {[llength $times] == 0} {
        error "$path: empty, no samples"
    }
    return [list $times $values]
}

# single-bin fourier amplitude over the window that ends at the last sample

proc iftone::amplitude {wave frequency window} {
    lassign $wave times values
    if {!($frequency > 0)} {
        error "frequency [format %g $frequency] Hz must be positive"
    }
    if {!($window > 0)} {
        error "window [format %g $window] s must be positive"
    }
    set cycles [expr {$frequency * $window}]
    if {abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        error [format "%g Hz is not on a bin of the %g s window (%.6g periods)" $frequency $window $cycles]
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    set start [expr {$last - $window}]
    if {$start < $first - 1e-6 * $window} {
        error [format "window of %g s is longer than the data, which spans %g s" $window [expr {$last - $first}]]
    }
    # rounding can put a full-length window a hair before the first sample
    if {$start < $first} {
        set start $first
    }

    # value at the window start, interpolated between samples
    set index [lsearch -sorted -real -bisect $times $start]
    set time0 [lindex $times $index]
    set value0 [lindex $values $index]
    if {$time0 < $start} {
        set time1 [lindex $times $index+1]
        set value1 [lindex $values $index+1]
        set value0 [expr {$value0 + ($value1 - $value0) * ($start - $time0) / ($time1 - $time0)}]
    }

    # trapezoid on the samples, phase taken from the window start
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set previousTime $start
    set previousReal $value0
    set previousImaginary 0.0
    set real 0.0
    set imaginary 0.0
    foreach time [lrange $times $index+1 end] value [lrange $values $index+1 end] {
        set phase [expr {$omega * ($time - $start)}]
        set sampleReal [expr {$value * cos($phase)}]
        set sampleImaginary [expr {-$value * sin($phase)}]
        set step [expr {0.5 * ($time - $previousTime)}]
        set real [expr {$real + $step * ($sampleReal + $previousReal)}]
        set imaginary [expr {$imaginary + $step * ($sampleImaginary + $previousImaginary)}]
        set previousTime $time
        set previousReal $sampleReal
        set previousImaginary $sampleImaginary
    }
    return [expr {2.0 / $window * hypot($real, $imaginary)}]
}

proc iftone::dbm {amplitude {load 100.0}} {
    if {!($amplitude > 0)} {
        error "no tone to read, the amplitude is $amplitude V"
    }
    return [expr {10.0 * log10($amplitude ** 2 / (2.0 * $load) / 1e-3)}]
}

# figures

proc iftone::Power {path wave frequency window load} {
    if {[catch {dbm [amplitude $wave $frequency $window] $load} result]} {
        error "$path: $result"
    }
    return $result
}

proc iftone::tone {path frequency {window 1e-9} {load 100.0}} {
    Power $path [readwave $path] $frequency $window $load
}

# peak amplitude in mV, the load unused
proc iftone::peak {path frequency {window 1e-9} {load 100.0}} {
    if {[catch {amplitude [readwave $path] $frequency $window} result]} {
        error "$path: $result"
    }
    expr {1000.0 * $result}
}

proc iftone::gain {path frequency input {window 1e-9} {load 100.0}} {
    expr {[tone $path $frequency $window $load] - $input}
}

proc iftone::compression {path1 input1 path2 input2 frequency {window 1e-9} {load 100.0}} {
    set gain1 [gain $path1 $frequency $input1 $window $load]
    set gain2 [gain $path2 $frequency $input2 $window $load]
    expr {abs($gain1 - $gain2)}
}

proc iftone::iip3 {path frequency1 frequency2 input {window 1e-9} {load 100.0}} {
    set wave [readwave $path]
    set fundamental 0.0
    foreach frequency [list $frequency1 $frequency2] {
        set fundamental [expr {$fundamental + [Power $path $wave $frequency $window $load] / 2.0}]
    }
    set third 0.0
    foreach frequency [list [expr {2.0 * $frequency1 - $frequency2}] [expr {2.0 * $frequency2 - $frequency1}]] {
        set third [expr {$third + [Power $path $wave $frequency $window $load] / 2.0}]
    }
    expr {$input + ($fundamental - $third) / 2.0}
}

# time from an edge until the tone stays within a tolerance of its final amplitude: the end of the
# last window that is off by more than the tolerance, windows starting at the edge every 0.1 ns
# (at least one window after the edge, so never less than the window). A tone that is not
# settled 2 ns before the end of the data gives no figure, because its final amplitude is unknown.
# With an end time the data after it is left out, for a run that goes on to a later edge.

proc iftone::settle {path frequency edge tolerance {window 1e-9} {load 100.0} {end ""}} {
    set wave [readwave $path]
    lassign $wave times values
    if {$end ne ""} {
        if {$end > [lindex $times end] || $end < [lindex $times 0]} {
            error [format "%s: end at %g s is outside the data, %g to %g s" $path $end [lindex $times 0] [lindex $times end]]
        }
        set last [lsearch -sorted -real -bisect $times $end]
        set times [lrange $times 0 $last]
        set values [lrange $values 0 $last]
        set wave [list $times $values]
    }
    if {[catch {amplitude $wave $frequency $window} final]} {
        error "$path: $final"
    }
    if {!($final > 0)} {
        error "$path: no tone at the end of the run"
    }
    if {$edge < [lindex $times 0] || $edge + $window > [lindex $times end]} {
        error [format "%s: edge at %g s leaves no whole window in the data" $path $edge]
    }
    set settled [expr {$edge + $window}]
    set steps [expr {int(floor(([lindex $times end] - $window - $edge) / 1e-10 + 1e-6))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set stop [expr {$edge + $window + 1e-10 * $step}]
        set last [lsearch -sorted -real -bisect $times [expr {$stop + 1e-15}]]
        set part [list [lrange $times 0 $last] [lrange $values 0 $last]]
        set level [amplitude $part $frequency $window]
        if {!($level > 0) || abs(20.0 * log10($level / $final)) > $tolerance} {
            set settled $stop
        }
    }
    if {$settled > [lindex $times end] - 2e-9} {
        error [format "%s: not settled 2 ns before the end of the data, last off at %g s" $path $settled]
    }
    expr {1e9 * ($settled - $edge)}
}

# one NAME=EXPR right-hand side

proc iftone::figure {expression {window 1e-9} {load 100.0} {folder ""}} {
    set fields [split $expression :]
    set kind [lindex $fields 0]
    set forms {
        tone        {FILE FREQ}
        peak        {FILE FREQ}
        gain        {FILE FREQ PIN_DBM}
        compression {FILE1 PIN1 FILE2 PIN2 FREQ}
        iip3        {FILE F1 F2 PIN_DBM}
        settle      {FILE FREQ EDGE DB}
    }
    if {![dict exists $forms $kind]} {
        error "unknown figure \"$kind\", expected tone, peak, gain, compression, iip3 or settle"
    }
    set form [dict get $forms $kind]
    if {$kind eq "settle" && [llength $fields] == [llength $form] + 2} {
        lappend form END
    }
    if {[llength $fields] != [llength $form] + 1} {
        error "$kind takes $kind:[join $form :][expr {$kind eq "settle" ? "?:END?" : ""}]"
    }

    set arguments {}
    foreach field [lrange $fields 1 end] name $form {
        if {[string match FILE* $name]} {
            if {$field eq ""} {
                error "$kind has an empty $name"
            }
            if {$folder ne ""} {
                set field [file join $folder $field]
            }
            lappend arguments $field
        } else {
            lappend arguments [Number $field $name]
        }
    }
    if {[lindex $form end] eq "END"} {
        return [settle {*}[lrange $arguments 0 end-1] $window $load [lindex $arguments end]]
    }
    $kind {*}$arguments $window $load
}

# worst corner of one figure

proc iftone::worst {values sense} {
    if {$sense ni {min max}} {
        error "unknown sense \"$sense\", expected min or max"
    }
    if {[catch {dict size $values} size]} {
        error "values are not a dict of corner and value"
    }
    if {$size == 0} {
        error "no corners to choose from"
    }

    set worstCorner ""
    dict for {corner value} $values {
        if {![IsNumber $value]} {
            error "corner $corner has a value \"$value\" that is not a number"
        }
        if {$worstCorner eq ""
                || ($sense eq "min" && $value < $worstValue)
                || ($sense eq "max" && $value > $worstValue)} {
            set worstCorner $corner
            set worstValue $value
        }
    }
    return [list $worstCorner $worstValue]
}

# post command

proc iftone::main {arguments} {
    set usage "usage: tclsh meas/iftone.tcl ?-window SECONDS? ?-load OHMS? ?-dir FOLDER? NAME=EXPR ..."
    set window 1e-9
    set load 100.0
    set folder ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }

    # options
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option ni {-window -load -dir}} {
            puts stderr "iftone: unknown option $option, $usage"
            return 2
        }
        if {[llength $arguments] == 0} {
            puts stderr "iftone: $option needs a value, $usage"
            return 2
        }
        set arguments [lassign $arguments value]
        if {$option ne "-dir" && (![IsNumber $value] || !($value > 0))} {
            puts stderr "iftone: $option \"$value\" must be a positive number"
            return 2
        }
        switch -- $option {
            -window {
                set window $value
            }
            -load {
                set load $value
            }
            -dir {
                set folder $value
            }
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr "iftone: no figure asked, $usage"
        return 2
    }

    # figures
    set status 0
    foreach argument $arguments {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $argument -> name expression]} {
            puts stderr "iftone: \"$argument\" is not NAME=EXPR"
            set status 1
            continue
        }
        if {[catch {figure $expression $window $load $folder} value]} {
            puts stderr "iftone: $name: [string map {\n " "} $value]"
            set status 1
            continue
        }
        puts [format "%s = %.4f" $name $value]
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [iftone::main $::argv]
}
