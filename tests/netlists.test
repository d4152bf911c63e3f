package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # join continuation lines
    split [string map {"\n+" " "} $text] \n
}

# subcircuits of one file: name -> {ports instances}, instances as {name nodes cell}
proc subcircuits {path} {
    set result [dict create]
    set current ""
    foreach line [lines $path] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\*?\*?\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set ports [regexp -all -inline {\S+} [regsub {params:.*$} $ports ""]]
            set current $name
            dict set result $name [list $ports {}]
            continue
        }
        if {[regexp {^\*?\*?\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![string match x* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set nodes {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} {
                break
            }
            lappend nodes $field
        }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set entry [dict get $result $current]
        lset entry 1 end+1 [list [lindex $fields 0] $nodes $cell]
        dict set result $current $entry
    }
    return $result
}

# every device of the given models below an instance, as {instance node node node}
proc leaves {library prefix cell mapping models} {
    set found {}
    lassign [dict get $library $cell] ports instances
    if {[llength $ports] != [llength $mapping]} {
        error "$prefix: $cell has [llength $ports] ports, its instance [llength $mapping] nodes"
    }
    set names [dict create]
    foreach port $ports net $mapping {
        dict set names $port $net
    }
    foreach instance $instances {
        lassign $instance name nodes child
        set resolved [lmap node $nodes {
            expr {[dict exists $names $node] ? [dict get $names $node] : "$prefix$node"}
        }]
        if {$child in $models} {
            lappend found [list $prefix$name {*}[lrange $resolved 0 2]]
        } elseif {[dict exists $library $child]} {
            lappend found {*}[leaves $library $prefix$name. $child $resolved $models]
        }
    }
    return $found
}

proc library {} {
    set library [subcircuits [file join $::root spice germ_core.spice]]
    set cells [glob -nocomplain -directory [file join $::root build netlist] *.spice]
    if {[llength $cells] == 0} {
        error "no built netlists in build/netlist"
    }
    foreach path $cells {
        set library [dict merge $library [subcircuits $path]]
    }
    return $library
}

proc listed {path} {
    set devices {}
    foreach line [lines $path] {
        set line [string tolower [string trim $line]]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend devices [regexp -all -inline {\S+} $line]
        }
    }
    lsort $devices
}

# the benches' top-level nets for the core's ports, from the large-signal deck
proc topNets {} {
    foreach line [lines [file join $::root bench large.spice]] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq "xdut"} {
            return [lrange $fields 1 end-1]
        }
    }
    error "bench/large.spice has no xdut line"
}

proc hbts {} {
    lsort [leaves [library] xdut. germ_core [topNets] npn13g2]
}

# {unlisted stale}: devices found but not listed, and listed but not found
proc compare {found listed} {
    list [lmap device $found {expr {$device in $listed ? [continue] : $device}}] \
        [lmap device $listed {expr {$device in $found ? [continue] : $device}}]
}

# nets that carry the LO or the RF, at the benches' top level
set loRfNets {
    lo rfp rfn xdut.xcore.lop xdut.xcore.lon xdut.xcore.emp xdut.xcore.emn
    xdut.xcore.xgm.b1 xdut.xcore.xgm.b2 xdut.xcore.xgm.e1 xdut.xcore.xgm.e2
    xdut.xcore.xbal.tail xdut.xcore.xdet.det_base xdut.xcore.xdet.det_emitter
}

# every MOS of one oxide with its drain, gate or source on an LO or RF net, as {instance d g s}
proc onLoRf {models} {
    set found {}
    foreach device [leaves [library] xdut. germ_core [topNets] $models] {
        foreach node [lrange $device 1 3] {
            if {$node in $::loRfNets} {
                lappend found $device
                break
            }
        }
    }
    lsort $found
}

test hbt-list-1.1 {every npn13G2 of every built cell stands in bench/hbt.txt with its nodes} -body {
    set found [hbts]
    list [llength $found] {*}[compare $found [listed [file join $::root bench hbt.txt]]]
} -result {16 {} {}}

test mos-list-1.1 {every thin-oxide MOS on an LO or RF net stands in bench/clamps_thin.txt} -body {
    compare [onLoRf {sg13_lv_nmos sg13_lv_pmos}] [listed [file join $::root bench clamps_thin.txt]]
} -result {{} {}}

test mos-list-1.2 {every thick-oxide MOS on an LO or RF net stands in bench/clamps_thick.txt} -body {
    compare [onLoRf {sg13_hv_nmos sg13_hv_pmos}] [listed [file join $::root bench clamps_thick.txt]]
} -result {{} {}}

test mos-list-2.1 {a list that leaves out the balun's thin-oxide clamp is caught} -body {
    set listed [listed [file join $::root bench clamps_thin.txt]]
    set listed [lsearch -all -inline -not -glob $listed {xdut.xcore.xbal.xmc2 *}]
    lindex [compare [onLoRf {sg13_lv_nmos sg13_lv_pmos}] $listed] 0
} -result {{xdut.xcore.xbal.xmc2 xdut.xcore.xbal.vbb xdut.xcore.xbal.enb xdut.xcore.xbal.tail}}

cleanupTests
