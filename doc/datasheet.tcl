# Fills the generated tables of doc/datasheet.rst from a sign-off run:
#   tclsh doc/datasheet.tcl build/signoff doc/datasheet.rst "RUN"
# RUN names the run in the tables' captions.
package require Tcl 8.6
package require json
package require csv
source [file join [file dirname [file normalize [info script]]] runlogs.tcl]

lassign $argv signoff datasheet run
if {$signoff eq "" || $datasheet eq "" || $run eq ""} {
    puts stderr "usage: tclsh doc/datasheet.tcl SIGNOFF_FOLDER DATASHEET RUN"
    exit 2
}
set spec [file join $signoff germ spec]
set corners {tt slow_cold slow_hot slow_hot_fast_passives fast_cold}

proc readText {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# row values by name, then by corner or sample
set rows [dict create]
foreach line [lrange [split [string trim [readText [file join $spec values.csv]]] \n] 1 end] {
    lassign [csv::split $line] name where value
    dict set rows $name $where $value
}

# one figure from every run folder of a bench, by folder name
proc logged {bench name} {
    set values [dict create]
    foreach folder [glob -nocomplain -type d [file join $::spec $bench *]] {
        set figures [runlogs::figures $folder]
        if {[dict exists $figures $name]} {
            dict set values [file tail $folder] [dict get $figures $name]
        }
    }
    return $values
}

proc show {value} {
    if {$value eq ""} {
        return ""
    }
    format %.3g $value
}

# min, typ (tt) and max over the corners and any mismatch samples
proc spread {values {scale 1.0}} {
    if {[dict size $values] == 0} {
        error "no values"
    }
    set all [lmap value [dict values $values] {expr {$value * $scale}}]
    set typical ""
    dict for {where value} $values {
        if {[regexp {^tt($|[ _])} $where] && ![string match *sample* $where]} {
            set typical [expr {$value * $scale}]
        }
    }
    list [show [tcl::mathfunc::min {*}$all]] [show $typical] [show [tcl::mathfunc::max {*}$all]]
}

proc row {name} {
    if {![dict exists $::rows $name]} {
        error "the run has no figure for row $name"
    }
    dict get $::rows $name
}

# a row's values with its mismatch samples, which values.csv files under the row's mismatch twin
proc withSamples {name twin} {
    set values [row $name]
    if {$twin ne ""} {
        set values [dict merge $values [row $twin]]
    }
    return $values
}

set entries {
    {"Conversion gain" "code 15, RF -30 dBm" {withSamples cg_code15 cg_code15_mismatch} dB "transistors"}
    {"Gain range, code 15 to code 0" "IF path AC at 1 GHz, quad held switched" {withSamples gain_range gain_range_mismatch} dB "transistors"}
    {"Smallest gain step" "neighbouring codes" {withSamples gain_step gain_step_mismatch} dB "transistors"}
    {"Gain compression" "code 0, -30 to -14 dBm" {row compression_code0} dB "transistors"}
    {"Input IP3, two tones" "code 0, 94.0 and 94.1 GHz" {row iip3_code0} dBm "model, note below"}
    {"Model against transistors" "largest gain difference over the 16 codes" {row model_agreement} dB "model and transistors"}
    {"Rising steps in sweep mode" "TCK 2 ns" {row sweep_function} "" "transistors and logic"}
    {"LO leakage at the IF output" "code 15, LO 0 dBm" {withSamples lo_leakage lo_leakage_mismatch} dBm "transistors"}
    {"Noise figure, single sideband (estimate)" "code 15, quad at its crossing point" {row nf_ssb_code15} dB "transistors, .noise"}
    {"Supply power" "code 15, enabled" {logged conv power_mw} mW "transistors"}
    {"Supply current, disabled" "LO and RF applied" {logged off supply_off_ua} uA "transistors"}
    {"Start-up time" "EN rising to IF within 0.5 dB" {logged enable settle_ns} ns "transistors"}
    {"Largest HBT Vce, power-up" "EN tied to VCC, VCC from 0 V in 10 ns" {logged enable vce_powerup_v} V "transistors"}
    {"Largest HBT Vce, EN rising" "after 1.5 us low, LO 0 dBm, RF -14 dBm" {logged enable vce_rise_v} V "transistors"}
    {"Largest HBT Vce, EN falling" "LO 0 dBm, RF -14 dBm" {logged enable vce_fall_v} V "transistors"}
    {"Largest HBT Vce, EN rising again" "10 ns after falling" {logged enable vce_again_v} V "transistors"}
    {"IF output common mode" "code 15" {logged conv if_cm_v} V "transistors"}
    {"IREF pin voltage" "1.5 V, 0 C" {logged bias iref_v} V "transistors"}
    {"Transconductor base-collector bias" "1.5 V, 0 C, LO idle" {withSamples vbc_transconductor vbc_transconductor_mismatch} V "transistors"}
    {"Largest HBT Vce, enabled" "RF -14 dBm, codes 0 and 15" {row vce_enabled} V "transistors"}
    {"Largest HBT Vce, edges of EN" "all four cases above" {row vce_enable_edge} V "transistors"}
    {"Largest HBT Vbe, disabled" "mean over LO periods" {row clamp_disabled} V "transistors"}
    {"Bias loop phase margin" "replica loop" {row bias_loop_stability} deg "transistors"}
    {"Reference current" "PTAT output" {logged ptat iout_ua} uA "transistors"}
    {"Reference start-up" "VCC at 90% to within 1%, EN tied to VCC" {row ptat_start} ns "transistors"}
    {"Reference loop gain" "largest over frequency" {row ptat_loop_gain} dB "transistors"}
    {"Detector step at TEST" "LO 0 dBm to -6 dBm" {row lo_detector_step} mV "transistors"}
    {"Detector settling at TEST" "to 1 mV" {logged det settle_ns} ns "transistors"}
}

set table [list ".. list-table:: Electrical characteristics, $run" \
    "   :header-rows: 1" "" \
    "   * - Parameter" "     - Conditions" "     - Min" "     - Typ" "     - Max" "     - Unit" "     - Source"]
foreach entry $entries {
    lassign $entry label conditions query unit source
    if {[catch {spread [{*}$query]} values]} {
        puts stderr "datasheet.tcl: $label: $values"
        exit 1
    }
    lassign $values low typical high
    lappend table "   * - $label" "     - $conditions" "     - $low" "     - $typical" "     - $high" \
        "     - $unit" "     - $source"
}

# gain by code in sweep mode at each corner, and the model at typical
set codes [list ".. list-table:: Conversion gain by code in sweep mode (dB), $run" \
    "   :header-rows: 1" "" "   * - Code"]
foreach corner $corners {
    lappend codes "     - $corner"
}
lappend codes "     - model, tt"
for {set code 0} {$code < 16} {incr code} {
    lappend codes "   * - $code"
    foreach corner $corners {
        set value [logged sweep cg${code}_db]
        if {![dict exists $value $corner]} {
            puts stderr "datasheet.tcl: no cg${code}_db at $corner"
            exit 1
        }
        lappend codes "     - [format %.2f [dict get $value $corner]]"
    }
    lappend codes "     - [format %.2f [dict get [logged sweep model${code}_db] tt]]"
}

# areas of the drawn blocks and of the routed sequencer
set areas [list ".. list-table:: Areas, $run" "   :header-rows: 1" "" \
    "   * - Block" "     - Area (um2)" "     - Source"]
foreach block {germ_gm germ_quad germ_load germ_dac} {
    set report [json::json2dict [readText [file join $signoff $block report.json]]]
    set key $block.area_um2
    if {![dict exists $report figures $key]} {
        puts stderr "datasheet.tcl: no $key in the $block report"
        exit 1
    }
    lappend areas "   * - $block" "     - [format %.0f [dict get $report figures $key]]" "     - drawn layout"
}
set flow [logged flow area_um2]
if {[dict size $flow] != 1} {
    puts stderr "datasheet.tcl: no single area_um2 from the flow bench"
    exit 1
}
lappend areas "   * - germ_seq" "     - [format %.0f [lindex [dict values $flow] 0]]" "     - routed core area"

# each generated block replaces the text between its markers
set text [readText $datasheet]
foreach {name lines} [list characteristics $table codes $codes areas $areas] {
    set begin ".. generated $name"
    set end ".. end of generated $name"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        puts stderr "datasheet.tcl: $datasheet has no $name markers"
        exit 1
    }
    set block "$begin\n\n[join $lines \n]\n\n"
    set text [string replace $text $first [expr {$last - 1}] $block]
}
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
