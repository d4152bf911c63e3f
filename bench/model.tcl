package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

proc main {} {
    set folder [runs::setting SIGNOFF_DIR]
    runs::prepare $folder [list [file join $runs::root build model germ_mix.osdi]]
    set fit [runs::parameters $folder]

    # tones 30 dB under the intercept the model was given, where its own compression is negligible
    set tone [expr {[dict get $fit intercept] - 30.0}]
    set parameters [dict merge [runs::card $fit] [dict create ptone [format %.4f $tone]]]
    runs::ngspice $folder [runs::deck $folder model_two_tone bench/model_two_tone.spice $parameters 0]
    set intercept [iftone::iip3 [file join $folder model_tones.txt] 1e9 1.1e9 $tone 10e-9]

    set figures [dict create conversion_db [dict get $fit conversion] gm_iip3_dbm [dict get $fit intercept]]
    set code 0
    foreach gain [dict get $fit gains] {
        dict set figures gain${code}_db $gain
        incr code
    }
    dict set figures iip3_dbm $intercept
    runs::figures $figures
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
