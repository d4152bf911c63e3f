# drawing procs shared by the block scripts; units are microns

# fixed seed, so the generated cells keep their names from run to run
random seed 1

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# via stack over one area, from the lower metal up to the upper one (1 to 6)
proc stack {lower upper x1 y1 x2 y2} {
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# one of the kit's PCells, drawn by KLayout and read as it is; placed with its origin at x y
proc kitcell {instance device params x y {orient 0}} {
    set name [string map {. p , _ = {}} ${device}_$params]
    set path build/layout/cells/$name.gds
    if {![file exists $path]} {
        file mkdir build/layout/cells
        exec klayout -b -r layout/kitcell.py -rd device=$device -rd params=$params -rd name=$name -rd out=$path
    }
    if {[lsearch [cellname list allcells] $name] < 0} {
        gds readonly true
        gds read $path
    }
    load $::block
    box values $x $y $x $y
    getcell $name $orient child 0 0 parent $x $y
    identify $instance
}
