package require Tcl 8.6
package provide runs 1.0
source [file join [file dirname [file dirname [file normalize [info script]]]] meas modelfit.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc runs::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this bench must run under signoff"
    }
    return $::env($name)
}

# start-up file of a run folder: one thread, the kit's compiled devices, the project's models,
# and the project's root on the search path of .include
proc runs::prepare {folder libraries} {
    variable root
    set kit [file join [runs::setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        lappend libraries [file join $kit $name.osdi]
    }
    foreach library $libraries {
        if {![file readable $library]} {
            error "no compiled model $library (make model builds the project's)"
        }
        lappend lines "osdi $library"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# a run deck: a title, the corner's header, the cells when asked, parameters, then a bench deck
# without its own title line
proc runs::deck {folder name bench {parameters {}} {cells 1}} {
    variable root
    set channel [open [file join $root $bench]]
    set body [read $channel]
    close $channel
    set body [join [lrange [split $body \n] 1 end] \n]

    set lines [list "* $name at [runs::setting SIGNOFF_CORNER]" ".include [runs::setting SIGNOFF_HEADER]"]
    if {$cells} {
        lappend lines ".include [runs::setting SIGNOFF_NETLIST]"
    }
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]\n$body
    close $channel
    return $path
}

# log lines that void a run, as they void a plain deck's run under signoff
set runs::refused {
    {^\s*error} {\merror:} {fatal} {simulation\(s\) aborted} {timestep too small}
    {no such command} {\mignored} {unusual leading characters} {undefined parameter}
    {can't find model} {unable to open} {could not find include file} {no such file or directory}
    {too (few|many) parameters for subcircuit} {\mfailed!} {command '[^']*' failed}
}

# ngspice in batch mode in the run folder; an error line in the log voids the run, because
# ngspice often exits 0 after one
proc runs::ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here

    # wall seconds of each deck, for the CPU ledger
    set channel [open [file join $folder seconds.txt] a]
    puts $channel [format "%s %.1f" [file tail $deck] [expr {([clock milliseconds] - $started) / 1000.0}]]
    close $channel
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    variable refused
    foreach line [split $text \n] {
        foreach pattern $refused {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice reported \"[string trim $line]\" on [file tail $deck], see $log"
            }
        }
    }
    if {$failed} {
        error "ngspice failed on [file tail $deck] ($message), see $log"
    }
}

# model parameters at the corner being judged: gain per code from the IF path's AC response,
# moved to the whole circuit's conversion at code 15, and the intercept of the transconductor
# with the quad held switched, referred to the power available at the rf port
proc runs::parameters {folder} {
    runs::ngspice $folder [runs::deck $folder ifpath bench/ifpath.spice]

    runs::ngspice $folder [runs::deck $folder conv bench/conv.spice]
    set conversion [iftone::gain [file join $folder conv_if.txt] 1e9 -30]

    set tone -20
    runs::ngspice $folder [runs::deck $folder gm_two_tone bench/gm_two_tone.spice [dict create ptone $tone]]
    set intercept [iftone::iip3 [file join $folder gm_tones.txt] 94e9 94.1e9 $tone 10e-9]

    set gains [modelfit::gains [file join $folder ifpath_gain.txt] $conversion]
    dict create conversion $conversion intercept $intercept gains $gains
}

# .param lines of the model's card
proc runs::card {fit} {
    set parameters [dict create iip3 [format %.6f [dict get $fit intercept]]]
    set code 0
    foreach gain [dict get $fit gains] {
        dict set parameters gain$code [format %.6f $gain]
        incr code
    }
    return $parameters
}

proc runs::figures {values} {
    dict for {name value} $values {
        puts [format "%s = %.4f" $name $value]
    }
}
