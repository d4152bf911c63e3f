package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flowreport.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail {path} {
    if {![catch {open $path} channel]} {
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        puts stderr [join [lrange $lines end-29 end] \n]
    }
}

# tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make yosys openroad klayout python3} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
set libraries [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
foreach path [list [file join $env(FLOW_HOME) Makefile] $deck] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}

# work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set results [file join $work results ihp-sg13g2 germ_seq base]
set logs [file join $work logs ihp-sg13g2 germ_seq base]

# Earlier runs are removed so that every figure comes from this one.
foreach folder {results logs reports objects sta drc} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work sta]

# The floorplan snaps the core to the cells' grid, so tracks with no offset
# fall on the pins.
set channel [open [file join $work tracks.tcl] w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $channel "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
}
puts $channel "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28"
puts $channel "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"
close $channel

# flow
set started [clock milliseconds]
set config [file join $root flow germ_seq config.mk]
set makeLog [file join $work make.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish >& $makeLog}]} {
    tail $makeLog
    fail "the flow failed, see $makeLog"
}
set flowSeconds [expr {([clock milliseconds] - $started) / 1000}]

# timing, one corner a session
proc timing {corner library check} {
    global work results root
    set script [file join $work sta $corner.tcl]
    set report [file join $work sta $corner.rpt]
    set channel [open $script w]
    puts $channel [list read_liberty $library]
    puts $channel [list read_db [file join $results 6_final.odb]]
    puts $channel [list read_sdc [file join $root flow germ_seq constraint.sdc]]
    puts $channel {set_propagated_clock [all_clocks]}
    puts $channel [list read_spef [file join $results 6_final.spef]]
    puts $channel [list report_checks -path_delay $check -format end -group_path_count 100000 -digits 4 > $report]
    close $channel
    set log [file join $work sta $corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log}]} {
        tail $log
        error "timing at the $corner corner failed, see $log"
    }
    return $report
}

# The kit's main and extra rules run on one thread. Density rules are left
# out because they apply to the filled macro, not to the bare sequencer.
proc drc {} {
    global work results deck
    set log [file join $work drc.log]
    set code [catch {exec python3 $deck --path=[file join $results 6_final.gds] --topcell=germ_seq \
        --run_dir=[file join $work drc] --mp=1 --density_thr=1 --no_density >& $log} message options]
    set status 0
    if {$code} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "the DRC deck did not run: $message"
        }
        set status [lindex $errorCode 2]
    }
    set count [flowreport::markers [file join $work drc 6_final_germ_seq_full.lyrdb]]

    # the deck exits 1 on markers and on its own failures alike
    if {$status ni {0 1} || ($status == 1) != ($count > 0)} {
        tail $log
        error "the DRC deck exited $status with $count markers, see $log"
    }
    return $count
}

# figures, area_um2 being the core area inside the supply ring
set started [clock milliseconds]
set failures 0
foreach {name format command} {
    setup_slack_ns %.4f {flowreport::slack [timing slow $libraries/sg13g2_stdcell_slow_1p35V_125C.lib max]}
    hold_slack_ns %.4f {flowreport::slack [timing fast $libraries/sg13g2_stdcell_fast_1p65V_m40C.lib min]}
    route_violations %d {flowreport::violations [file join $logs 5_2_route.json]}
    drc_violations %d {drc}
    area_um2 %.1f {flowreport::metric [file join $logs 6_report.json] finish__design__core__area}
} {
    if {[catch $command value]} {
        puts stderr "flow: $name: $value"
        incr failures
    } else {
        puts [format "%s = $format" $name $value]
    }
}
set checkSeconds [expr {([clock milliseconds] - $started) / 1000}]
puts stderr "flow: $flowSeconds s in the flow, $checkSeconds s in timing and DRC, work in $work"
exit [expr {$failures > 0}]
