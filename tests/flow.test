package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set runScript [file normalize [file join $here .. flow run.tcl]]
source [file normalize [file join $here .. flow flowreport.tcl]]

# scratch folders for run.tcl, away from the checkout
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    file join $::here cases $name
}

# reports kept from the flow's own run of germ_seq
proc fixture {name} {
    file join $::here fixtures $name
}

# run.tcl under `env ARGS`, giving {status stdout stderr}
proc run {args} {
    close [file tempfile outPath]
    close [file tempfile errorPath]
    set status 0
    if {[catch {exec env {*}$args [info nameofexecutable] $::runScript > $outPath 2> $errorPath} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set result [list $status]
    foreach path [list $outPath $errorPath] {
        set channel [open $path]
        lappend result [string trimright [read $channel] \n]
        close $channel
        file delete $path
    }
    return $result
}

# a stand-in for the flow's Makefile whose finish target runs RECIPE
proc fakeFlow {recipe} {
    set folder [makeDirectory fake_flow_home]
    set channel [open [file join $folder Makefile] w]
    puts $channel "finish:\n\t$recipe"
    close $channel
    return $folder
}

# slack from endpoint tables
test slack-1.1 {setup at the slow corner of the routed sequencer} -body {
    flowreport::slack [fixture flow_slow.rpt]
} -result 0.4999

test slack-1.2 {hold at the fast corner of the routed sequencer} -body {
    flowreport::slack [fixture flow_fast.rpt]
} -result 0.0619

test slack-1.3 {the same layout timed at 1 ns keeps its negative slack} -body {
    flowreport::slack [fixture flow_slow_1ns.rpt]
} -result -0.5001

test slack-1.4 {lower slack first} -body {
    flowreport::slack [case flow_low_first.rpt]
} -result 0.3300

test slack-1.5 {lower slack last} -body {
    flowreport::slack [case flow_low_last.rpt]
} -result 0.3300

test slack-1.6 {a violation in the second group wins over both groups} -body {
    flowreport::slack [case flow_two_groups.rpt]
} -result -0.1234

test slack-1.7 {hold table} -body {
    flowreport::slack [case flow_hold.rpt]
} -result 0.0123

# reports that give no slack
test slack-2.1 {missing report} -body {
    flowreport::slack [case flow_missing.rpt]
} -returnCodes error -match glob -result {*cases/flow_missing.rpt: no such file}

test slack-2.2 {empty report} -body {
    flowreport::slack [case flow_empty.rpt]
} -returnCodes error -match glob -result {*cases/flow_empty.rpt: empty}

test slack-2.3 {garbled slack} -body {
    flowreport::slack [case flow_garbled.rpt]
} -returnCodes error -match glob -result {*cases/flow_garbled.rpt:7: garbled line "count*0.33x0 (MET)"}

test slack-2.4 {row cut after the arrival} -body {
    flowreport::slack [case flow_truncated.rpt]
} -returnCodes error -match glob -result {*cases/flow_truncated.rpt:7: garbled line "count*1.7100"}

test slack-2.5 {a table with no rows} -body {
    flowreport::slack [case flow_header.rpt]
} -returnCodes error -match glob -result {*cases/flow_header.rpt: no endpoints}

test slack-2.6 {no constraints read, so no paths} -body {
    flowreport::slack [fixture flow_nopaths.rpt]
} -returnCodes error -match glob -result {*fixtures/flow_nopaths.rpt:1: unexpected line "No paths found."}

test slack-2.7 {a violation that rounds to zero is not read as met} -body {
    flowreport::slack [case flow_rounded.rpt]
} -returnCodes error -match glob -result {*cases/flow_rounded.rpt:6: slack -0.0000 is marked VIOLATED}

# metrics
test metric-3.1 {router left nothing on the sequencer} -body {
    flowreport::violations [fixture flow_route.json]
} -result 0

test metric-3.2 {the final count, not an iteration's} -body {
    flowreport::violations [case flow_route_left.json]
} -result 3

test metric-3.3 {core area} -body {
    flowreport::metric [fixture flow_report.json] finish__design__core__area
} -result 3861.04

test metric-3.4 {a key written twice with two values} -body {
    flowreport::metric [fixture flow_report.json] finish__design__instance__area
} -returnCodes error -match glob -result {*flow_report.json: finish__design__instance__area has several values (1796.26, 3861.04)}

test metric-3.5 {a key that is not there} -body {
    flowreport::violations [fixture flow_report.json]
} -returnCodes error -match glob -result {*flow_report.json: no detailedroute__route__drc_errors}

test metric-3.6 {garbled count} -body {
    flowreport::violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result {*flow_route_garbled.json: detailedroute__route__drc_errors is "3O", not a number}

test metric-3.7 {file cut short} -body {
    flowreport::violations [case flow_route_cut.json]
} -returnCodes error -match glob -result {*flow_route_cut.json: not a whole JSON object}

test metric-3.8 {a count must be whole} -body {
    flowreport::violations [case flow_route_fraction.json]
} -returnCodes error -match glob -result {*flow_route_fraction.json: violation count "2.5" is not a count}

test metric-3.9 {missing metrics} -body {
    flowreport::violations [case flow_missing.json]
} -returnCodes error -match glob -result {*cases/flow_missing.json: no such file}

# DRC markers
test markers-4.1 {the kit's deck finds nothing on the sequencer} -body {
    flowreport::markers [fixture flow_drc.xml]
} -result 0

test markers-4.2 {the kit's deck on a drawn Metal1 pair: one width and one space marker} -body {
    flowreport::markers [fixture flow_drc_markers.xml]
} -result 2

test markers-4.3 {three markers in two rules} -body {
    flowreport::markers [case flow_drc_three.xml]
} -result 3

test markers-4.4 {an empty item list written as one tag} -body {
    flowreport::markers [case flow_drc_none.xml]
} -result 0

test markers-4.5 {database cut short} -body {
    flowreport::markers [case flow_drc_cut.xml]
} -returnCodes error -match glob -result {*flow_drc_cut.xml: not a whole KLayout report database}

test markers-4.6 {missing database} -body {
    flowreport::markers [case flow_missing.xml]
} -returnCodes error -match glob -result {*cases/flow_missing.xml: no such file}

test markers-4.7 {a slack report is not a marker database} -body {
    flowreport::markers [fixture flow_slow.rpt]
} -returnCodes error -match glob -result {*flow_slow.rpt: not a whole KLayout report database}

# run.tcl stops before the flow, or prints nothing it could not read
test run-5.1 {no flow} -body {
    run -u FLOW_HOME SIGNOFF_DIR=[makeDirectory run_work]
} -cleanup {
    removeDirectory run_work
} -result {1 {} {flow: FLOW_HOME is not set}}

test run-5.2 {a tool missing from the PATH} -setup {
    set bin [makeDirectory run_bin]
    foreach tool {make yosys klayout python3} {
        file link -symbolic [file join $bin $tool] [lindex [auto_execok $tool] 0]
    }
} -body {
    run PATH=$bin SIGNOFF_DIR=[makeDirectory run_work]
} -cleanup {
    removeDirectory run_bin
    removeDirectory run_work
} -result {1 {} {flow: openroad is not on the PATH}}

test run-5.3 {a kit without the DRC deck} -body {
    lassign [run PDK_ROOT=[makeDirectory nokit] SIGNOFF_DIR=[makeDirectory run_work]] status output errors
    list $status $output [string match {flow: */nokit/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py is missing} $errors]
} -cleanup {
    removeDirectory nokit
    removeDirectory run_work
} -result {1 {} 1}

test run-5.4 {a failing flow prints no figure} -body {
    set work [makeDirectory run_work]
    lassign [run FLOW_HOME=[fakeFlow {@echo no flow here; exit 2}] SIGNOFF_DIR=$work] status output errors
    list $status $output [string match "*no flow here*flow: the flow failed, see $work/flow/make.log" $errors]
} -cleanup {
    removeDirectory fake_flow_home
    removeDirectory run_work
} -result {1 {} 1}

test run-5.5 {a flow that leaves no results prints no figure} -body {
    lassign [run FLOW_HOME=[fakeFlow @true] SIGNOFF_DIR=[makeDirectory run_work]] status output errors
    set names [lmap line [split $errors \n] {
        if {![regexp {^flow: (\w+): } $line -> name]} continue
        set name
    }]
    list $status $output $names
} -cleanup {
    removeDirectory fake_flow_home
    removeDirectory run_work
} -result {1 {} {setup_slack_ns hold_slack_ns route_violations drc_violations area_um2}}

file delete -force $scratch
cleanupTests
