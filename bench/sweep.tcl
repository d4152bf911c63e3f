package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

proc gains {path first prf} {
    set amplitudes [modelfit::windows [iftone::readwave $path] 1e9 $first 2e-9 16 1e-9]
    lmap amplitude $amplitudes {expr {[iftone::dbm $amplitude] - $prf}}
}

proc main {} {
    set folder [runs::setting SIGNOFF_DIR]
    set models [list [file join $runs::root build model germ_mix.osdi] [file join $runs::root build bench step_limit.osdi]]
    runs::prepare $folder $models

    # sequencer for d_cosim, from the RTL
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on the PATH"
    }
    set image [file join $folder germ_seq.vvp]
    file delete $image
    exec iverilog -g2012 -o $image [file join $runs::root rtl germ_seq_cosim.sv] [file join $runs::root rtl germ_seq.sv] 2>@1
    if {![file exists $image]} {
        error "iverilog left no $image"
    }

    set fit [runs::parameters $folder]
    set prf -30.0

    # the model at every code, code k from 2k to 2k + 2 ns
    set parameters [dict merge [runs::card $fit] [dict create prf $prf]]
    runs::ngspice $folder [runs::deck $folder model_codes bench/model_codes.spice $parameters 0]
    set model [gains [file join $folder model_codes.txt] 2e-9 $prf]

    # the transistors, code k from 43 + 2k ns, read over the second nanosecond of each code
    runs::ngspice $folder [runs::deck $folder sweep bench/sweep.spice [dict create prf $prf]]
    set circuit [gains [file join $folder sweep_if.txt] 45e-9 $prf]

    set figures [dict create]
    set code 0
    foreach modelGain $model circuitGain $circuit {
        dict set figures model${code}_db $modelGain
        dict set figures cg${code}_db $circuitGain
        incr code
    }
    dict set figures steps [modelfit::rising $circuit 0.05]
    dict set figures cg_error_db [modelfit::difference $model $circuit]
    runs::figures $figures
}

if {[catch main message]} {
    puts stderr "sweep: $message"
    exit 1
}
