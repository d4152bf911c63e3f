# fixed seed so the generated clamp cell keeps its name from run to run
random seed 1
gds readonly true
gds read build/layout/npn13g2_nx3.gds
load germ_quad
snap internal

# everything below is drawn about the bottom left device and shifted so the block starts at 0 0
set shift_x 3.65
set shift_y 6.08

proc at {x1 y1 x2 y2} {
    global shift_x shift_y
    box values [expr {$x1 + $shift_x}]um [expr {$y1 + $shift_y}]um [expr {$x2 + $shift_x}]um [expr {$y2 + $shift_y}]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

proc place {cell orient x y} {
    global shift_x shift_y
    getcell $cell $orient child 0 0 parent [expr {$x + $shift_x}]um [expr {$y + $shift_y}]um
}

# npn13g2_nx3 in its own coordinates, flipped in y for the bottom row
set plate_x1 -0.925
set plate_x2 4.625
set plate_y1 -0.785
set plate_y2 0.77
set bar_x2 4.675
set bar_y1 1.02
set bar_y2 1.46
set ring_x1 -2.65
set ring_x2 6.35
set ring_top 3.33
set ring_bottom -2.88

# placement
set pitch_x 11.0
set row_y 9.2
set clamp_y 4.5
set left [expr {-$shift_x}]
set right [expr {$pitch_x + 7.35}]
set bottom [expr {-$shift_y}]
set top [expr {$row_y + 4.08}]

# quad, emitter pairs on the diagonals, bottom row flipped so both base rows face the clamps
place npn13g2_nx3 0 0 $row_y
place npn13g2_nx3 0 $pitch_x $row_y
place npn13g2_nx3 v 0 0
place npn13g2_nx3 v $pitch_x 0

# base rows, widened from the base bar towards the clamps
set lop_y1 [expr {$row_y - 1.82}]
set lop_y2 [expr {$row_y - 1.02}]
set lon_y1 1.02
set lon_y2 1.82
rect metal1 $left $lop_y1 [expr {$pitch_x + $bar_x2}] $lop_y2
rect metal1 $left $lon_y1 [expr {$pitch_x + $bar_x2}] $lon_y2

# emitter risers, mirror images about the centre line
set emp_x1 4.85
set emp_x2 6.35
set emn_x1 8.35
set emn_x2 9.85
rect metal3 $emp_x1 $bottom $emp_x2 [expr {$row_y + $plate_y2}]
rect metal3 $emn_x1 $bottom $emn_x2 [expr {$row_y + $plate_y2}]

# top row plates run straight across to their risers
set y1 [expr {$row_y + $plate_y1}]
set y2 [expr {$row_y + $plate_y2}]
rect metal2 $plate_x2 $y1 $emp_x2 $y2
rect via2 [expr {$emp_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$emp_x2 - 0.1}] [expr {$y2 - 0.1}]
rect metal2 $emn_x1 $y1 [expr {$pitch_x + $plate_x1}] $y2
rect via2 [expr {$emn_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$emn_x2 - 0.1}] [expr {$y2 - 0.1}]

# bottom row plates cross over in two bands
rect metal2 $plate_x2 0.135 $emn_x2 0.785
rect via2 [expr {$emn_x1 + 0.1}] 0.2 [expr {$emn_x2 - 0.1}] 0.72
rect metal2 $emp_x1 -0.77 [expr {$pitch_x + $plate_x1}] -0.12
rect via2 [expr {$emp_x1 + 0.1}] -0.7 [expr {$emp_x2 - 0.1}] -0.19

# collector columns on metal5, well above the emitter plates they cross
foreach x [list 0 $pitch_x] {
    set x1 [expr {$x + 0.85}]
    set x2 [expr {$x + 2.85}]
    rect metal5 $x1 -$bar_y2 $x2 $top
    foreach via {via1 via2 via3 via4} {
        rect $via $x1 [expr {$row_y + $bar_y1}] $x2 [expr {$row_y + $bar_y2}]
        rect $via $x1 -$bar_y2 $x2 -$bar_y1
    }
}

# substrate contacts along the middle of each ring side, clear of the TRANS layer
set ring_levels [list [expr {$row_y + $ring_top}] [expr {$row_y + $ring_bottom}] -$ring_top [expr {-$ring_bottom}]]
foreach y $ring_levels {
    foreach x [list 0 $pitch_x] {
        rect ptapc [expr {$x + $ring_x1 + 0.2}] [expr {$y - 0.08}] [expr {$x + $ring_x2 - 0.2}] [expr {$y + 0.08}]
    }
    rect metal1 [expr {$ring_x1 + 0.15}] [expr {$y - 0.13}] [expr {$pitch_x + $ring_x2 - 0.15}] [expr {$y + 0.13}]
    rect via1 -2.45 [expr {$y - 0.13}] -2.05 [expr {$y + 0.13}]
}
rect metal2 -2.45 [expr {-$ring_top - 0.13}] -2.05 [expr {$row_y + $ring_top + 0.13}]

# base clamps in one well, each pair sharing its emitter riser
rect nwell 4.2 [expr {$clamp_y - 0.75}] 11.3 [expr {$clamp_y + 0.85}]
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos clamp_probe w 0.3 l 0.13 nf 1 m 1 topc 0 botc 1 viagate 0
select cell clamp_probe
set clamp [lindex [lindex [lindex [what -list] 2] 0] 1]
delete
place $clamp 0 5.15 $clamp_y
place $clamp h 6.35 $clamp_y
place $clamp 0 8.35 $clamp_y
place $clamp h 9.55 $clamp_y

# the generated contact pads fall short of the metal1 area rule
foreach x {4.895 5.405 6.095 6.605 8.095 8.605 9.295 9.805} {
    rect metal1 [expr {$x - 0.15}] [expr {$clamp_y - 0.01}] [expr {$x + 0.15}] [expr {$clamp_y + 0.33}]
}

# clamp sources onto the risers
foreach {x1 x2} {5.305 6.195 8.505 9.395} {
    rect metal2 $x1 [expr {$clamp_y - 0.3}] $x2 [expr {$clamp_y + 0.5}]
    rect via2 [expr {$x1 + 0.1}] [expr {$clamp_y - 0.2}] [expr {$x2 - 0.1}] [expr {$clamp_y + 0.4}]
}

# clamp drains up to lop and down to lon
foreach x {4.895 9.805} {
    rect metal2 [expr {$x - 0.1}] $clamp_y [expr {$x + 0.1}] [expr {$lop_y2 - 0.2}]
    rect via1 [expr {$x - 0.2}] [expr {$lop_y1 + 0.2}] [expr {$x + 0.2}] [expr {$lop_y2 - 0.2}]
}
foreach x {6.605 8.095} {
    rect metal2 [expr {$x - 0.1}] [expr {$lon_y1 + 0.2}] [expr {$x + 0.1}] [expr {$clamp_y + 0.2}]
    rect via1 [expr {$x - 0.2}] [expr {$lon_y1 + 0.2}] [expr {$x + 0.2}] [expr {$lon_y2 - 0.2}]
}

# enable line along the gates
rect metal1 $left [expr {$clamp_y - 0.555}] 9.68 [expr {$clamp_y - 0.195}]

# well tap, and the ground stub from the ring contacts
rect nsd 10.43 [expr {$clamp_y - 0.22}] 10.87 [expr {$clamp_y + 0.52}]
rect nsc 10.5 [expr {$clamp_y - 0.15}] 10.8 [expr {$clamp_y + 0.45}]
rect metal1 10.5 [expr {$clamp_y - 0.15}] $right [expr {$clamp_y + 0.45}]
rect metal1 $left [expr {$clamp_y + 0.1}] -2.05 [expr {$clamp_y + 0.9}]
rect via1 -2.45 [expr {$clamp_y + 0.2}] -2.05 [expr {$clamp_y + 0.8}]

# emitter sinks under the bottom row, each beside its riser, about 25 uA a side
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos sink_probe w 0.3 l 2 nf 1 m 1 topc 1 botc 0 viagate 0
select cell sink_probe
set sink [lindex [lindex [lindex [what -list] 2] 0] 1]
delete
set sink_y -4.8
set sinkp_x 3.3
set sinkn_x [expr {$emp_x1 + $emn_x2 - $sinkp_x}]
place $sink v $sinkp_x $sink_y
place $sink 180 $sinkn_x $sink_y

# enable down the left edge and along under the sinks
set en_y1 [expr {$sink_y - 0.8}]
set en_y2 [expr {$sink_y - 0.5}]
rect metal2 -3.35 $en_y1 -3.05 [expr {$clamp_y - 0.195}]
rect via1 -3.3 [expr {$clamp_y - 0.5}] -3.1 [expr {$clamp_y - 0.25}]
rect via1 -3.3 [expr {$en_y1 + 0.05}] -3.1 [expr {$en_y2 - 0.05}]
rect metal1 -3.4 $en_y1 [expr {$sinkn_x + 0.3}] $en_y2
foreach x [list $sinkp_x $sinkn_x] {
    rect metal1 [expr {$x - 0.98}] $en_y2 [expr {$x + 0.98}] [expr {$sink_y - 0.195}]
}

# sources up to the ring's ground line, their generated metal2 pads grown to the area rule
foreach x [list [expr {$sinkp_x - 1.19}] [expr {$sinkn_x + 1.19}]] {
    rect metal1 [expr {$x - 0.15}] [expr {$sink_y - 0.01}] [expr {$x + 0.15}] [expr {-$ring_top + 0.13}]
    rect metal2 [expr {$x - 0.15}] [expr {$sink_y - 0.05}] [expr {$x + 0.15}] [expr {$sink_y + 0.45}]
}

# drains along metal2 onto the risers, their metal1 pads grown to the area rule
foreach x [list [expr {$sinkp_x + 1.19}] [expr {$sinkn_x - 1.19}]] {
    rect metal1 [expr {$x - 0.15}] [expr {$sink_y - 0.01}] [expr {$x + 0.15}] [expr {$sink_y + 0.34}]
}
rect metal2 [expr {$sinkp_x + 1.04}] [expr {$sink_y - 0.05}] [expr {$emp_x1 + 0.7}] [expr {$sink_y + 0.24}]
rect metal2 [expr {$emp_x1 + 0.1}] [expr {$sink_y - 0.05}] [expr {$emp_x1 + 0.7}] [expr {$sink_y + 0.55}]
rect via2 [expr {$emp_x1 + 0.2}] [expr {$sink_y + 0.05}] [expr {$emp_x1 + 0.6}] [expr {$sink_y + 0.45}]
rect metal2 [expr {$emn_x2 - 0.7}] [expr {$sink_y - 0.05}] [expr {$sinkn_x - 1.04}] [expr {$sink_y + 0.24}]
rect metal2 [expr {$emn_x2 - 0.7}] [expr {$sink_y - 0.05}] [expr {$emn_x2 - 0.1}] [expr {$sink_y + 0.55}]
rect via2 [expr {$emn_x2 - 0.6}] [expr {$sink_y + 0.05}] [expr {$emn_x2 - 0.2}] [expr {$sink_y + 0.45}]

# ports
pin lop metal1 $left $lop_y1 [expr {$left + 0.4}] $lop_y2
pin lon metal1 $left $lon_y1 [expr {$left + 0.4}] $lon_y2
pin en metal1 $left [expr {$clamp_y - 0.555}] [expr {$left + 0.4}] [expr {$clamp_y - 0.195}]
pin gnd metal1 $left [expr {$clamp_y + 0.1}] [expr {$left + 0.4}] [expr {$clamp_y + 0.9}]
pin vcc metal1 [expr {$right - 0.4}] [expr {$clamp_y - 0.15}] $right [expr {$clamp_y + 0.45}]
pin emp metal3 $emp_x1 $bottom $emp_x2 [expr {$bottom + 0.4}]
pin emn metal3 $emn_x1 $bottom $emn_x2 [expr {$bottom + 0.4}]
pin outp metal5 0.85 [expr {$top - 0.4}] 2.85 $top
pin outn metal5 [expr {$pitch_x + 0.85}] [expr {$top - 0.4}] [expr {$pitch_x + 2.85}] $top

select top cell
gds write build/layout/germ_quad.gds
quit -noprompt
