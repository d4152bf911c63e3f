# microns; each branch's halves mirror about the centre line, with its switch on the line
source layout/draw.tcl
set block germ_dac

drc off
snap internal
load $block -silent

proc resistor {w l x y} {
    set cell [magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 guard 0 vias 0 doports 0]
    load $::block
    getcell $cell 90 child 0 0 parent ${x}um ${y}um
}

# contact pad on a resistor end, via up to metal2 on its outer side
proc end_pad {end side w y via} {
    set h [expr {$w / 2.0 - 0.02}]
    if {$side < 0} {
        rect metal1 [expr {$end - 0.4}] [expr {$y - $h}] [expr {$end + 0.255}] [expr {$y + $h}]
        set x1 [expr {$end - 0.33}]
        set x2 [expr {$end - 0.07}]
    } else {
        rect metal1 [expr {$end - 0.255}] [expr {$y - $h}] [expr {$end + 0.4}] [expr {$y + $h}]
        set x1 [expr {$end + 0.07}]
        set x2 [expr {$end + 0.33}]
    }
    if {$via} {
        set v [expr {$w / 2.0 - 0.08}]
        rect via1 $x1 [expr {$y - $v}] $x2 [expr {$y + $v}]
    }
}

# resistor outer ends line up under the rails, so the inner ends follow the length
set outer 39.2
set pitch 12.0
set edge_x 41.6
set edge_y 32.8

# code lines in metal3, from their ports on the bottom edge up past the top switch
set code_x {1.2 0.4 -0.4 -1.2}
set line_top [expr {1.5 * $pitch + 5.3}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [lindex $code_x $bit]
    rect metal3 [expr {$x - 0.2}] -$edge_y [expr {$x + 0.2}] $line_top
    pin code\[$bit\] metal3 [expr {$x - 0.2}] -$edge_y [expr {$x + 0.2}] [expr {-$edge_y + 0.4}]
}

# k, resistor w and l, switch finger w, fingers, x of the code line its gate lands on
set branches {
    {3 8 34.5 8 4 -1.2}
    {2 4 34.5 8 2 -0.4}
    {1 2 34.6 8 1 0.4}
    {0 1 34.8 4 1 1.2}
}

set row 1.5
foreach branch $branches {
    lassign $branch k wr lr wd nf xl
    set y [expr {$row * $pitch}]
    set row [expr {$row - 1}]
    set inner [expr {$outer - $lr - 0.7}]
    set centre [expr {$outer - $lr / 2.0 - 0.35}]

    # shunt halves
    resistor $wr $lr -$centre $y
    resistor $wr $lr $centre $y
    end_pad -$outer -1 $wr $y 1
    end_pad $outer 1 $wr $y 1
    end_pad -$inner 1 $wr $y 1
    end_pad $inner -1 $wr $y 0

    # switch, diffusion centred on the row. The a side is the generator's drain strip
    # for one finger and its source strips for more, so the vias go on those strips.
    if {$nf == 1} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $wd l 0.13 nf 1 guard 0 \
            topc 1 botc 0 conn_gates 1 viagate 0 viadrn 100 viasrc 0 doports 0]
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $wd l 0.13 nf $nf guard 0 \
            topc 1 botc 0 conn_gates 1 viagate 0 viadrn 0 viasrc 100 doports 0]
    }
    load $block
    getcell $cell child 0 0 parent 0um [expr {$y + 0.095}]um

    set bottom [expr {$y - $wd / 2.0}]
    set top [expr {$y + $wd / 2.0}]
    set a_strips {}
    set b_strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {($i - $nf / 2.0) * 0.51}]
        if {$nf == 1 ? $i == 0 : $i % 2} {
            lappend a_strips $x
        } else {
            lappend b_strips $x
        }
    }

    # a: metal2 from the switch's a strips to RA
    set xa [lindex $a_strips 0]
    foreach x $a_strips {
        rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.45}] [expr {$x + 0.1}] [expr {$bottom + 0.05}]
    }
    rect metal2 [expr {$xa - 0.1}] [expr {$bottom - 0.45}] [expr {[lindex $a_strips end] + 0.1}] [expr {$bottom - 0.15}]
    rect metal2 [expr {-$inner - 0.255}] [expr {$bottom - 0.45}] [expr {$xa - 0.1}] [expr {$top - 0.03}]
    pin a$k metal2 [expr {-$inner + 0.5}] [expr {$y - 0.2}] [expr {-$inner + 0.9}] [expr {$y + 0.2}]

    # b: metal1 from the switch's b strips to RB
    set xb [lindex $b_strips end]
    if {$nf > 1} {
        foreach x $b_strips {
            rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.45}] [expr {$x + 0.13}] [expr {$bottom + 0.1}]
        }
        rect metal1 [expr {[lindex $b_strips 0] - 0.13}] [expr {$bottom - 0.45}] [expr {$xb + 0.13}] [expr {$bottom - 0.15}]
    }
    rect metal1 [expr {$xb - 0.13}] [expr {$bottom + 0.07}] [expr {$inner + 0.255}] [expr {$top - 0.1}]
    pin b$k metal1 [expr {$inner - 0.9}] [expr {$y - 0.2}] [expr {$inner - 0.5}] [expr {$y + 0.2}]

    # gate bar out to the code line, then up to it
    set xg [expr {$nf * 0.255}]
    if {$xl < 0} {
        rect metal1 [expr {$xl - 0.2}] [expr {$top + 0.14}] [expr {0.05 - $xg}] [expr {$top + 0.3}]
    } else {
        rect metal1 [expr {$xg - 0.05}] [expr {$top + 0.14}] [expr {$xl + 0.2}] [expr {$top + 0.3}]
    }
    rect metal1 [expr {$xl - 0.2}] [expr {$top + 0.14}] [expr {$xl + 0.2}] [expr {$top + 0.76}]
    rect via1 [expr {$xl - 0.13}] [expr {$top + 0.45}] [expr {$xl + 0.13}] [expr {$top + 0.71}]
    rect metal2 [expr {$xl - 0.2}] [expr {$top + 0.4}] [expr {$xl + 0.2}] [expr {$top + 1.3}]
    rect via2 [expr {$xl - 0.13}] [expr {$top + 0.98}] [expr {$xl + 0.13}] [expr {$top + 1.24}]
}

# dummy strips above and below the array, tied to the substrate ring
foreach y [list [expr {2.5 * $pitch}] [expr {-2.5 * $pitch}]] {
    set inner [expr {$outer - 34.8 - 0.7}]
    set centre [expr {$outer - 17.4 - 0.35}]
    set ring [expr {$y > 0 ? $edge_y - 0.1 : 0.1 - $edge_y}]
    foreach side {-1 1} {
        resistor 1 34.8 [expr {$side * $centre}] $y
        end_pad [expr {$side * $outer}] $side 1 $y 0
        end_pad [expr {$side * $inner}] [expr {-$side}] 1 $y 0
        foreach x [list [expr {$side * $outer}] [expr {$side * $inner}]] {
            set x1 [expr {$x - 0.25}]
            rect metal1 $x1 [expr {min($y, $ring)}] [expr {$x1 + 0.5}] [expr {max($y, $ring)}]
        }
    }
}

# outp and outn rails, out through the top edge
set rail_bottom [expr {-1.5 * $pitch - 0.6}]
rect metal2 [expr {-$outer - 0.8}] $rail_bottom [expr {-$outer + 0.5}] $edge_y
rect metal2 [expr {$outer - 0.5}] $rail_bottom [expr {$outer + 0.8}] $edge_y
pin outp metal2 [expr {-$outer - 0.8}] [expr {$edge_y - 0.5}] [expr {-$outer + 0.5}] $edge_y
pin outn metal2 [expr {$outer - 0.5}] [expr {$edge_y - 0.5}] [expr {$outer + 0.8}] $edge_y

# switch well, tapped along its left side, vcc out through the bottom edge
rect nwell -3.0 -22.6 2.0 23.0
rect nsd -2.65 -22.2 -1.95 22.6
rect nsc -2.5 -22.05 -2.1 22.45
rect metal1 -2.6 -22.9 -2.0 22.55
rect via1 -2.43 -22.8 -2.17 -22.4
rect metal2 -2.6 -$edge_y -2.0 -22.3
pin vcc metal2 -2.6 -$edge_y -2.0 [expr {-$edge_y + 0.5}]

# substrate ring
set rx [expr {$edge_x - 0.8}]
set ry [expr {$edge_y - 0.8}]
rect psd -$edge_x -$edge_y $edge_x -$ry
rect psd -$edge_x $ry $edge_x $edge_y
rect psd -$edge_x -$edge_y -$rx $edge_y
rect psd $rx -$edge_y $edge_x $edge_y
rect psc [expr {-$edge_x + 0.2}] [expr {-$edge_y + 0.2}] [expr {$edge_x - 0.2}] [expr {-$edge_y + 0.6}]
rect psc [expr {-$edge_x + 0.2}] [expr {$edge_y - 0.6}] [expr {$edge_x - 0.2}] [expr {$edge_y - 0.2}]
rect psc [expr {-$edge_x + 0.2}] [expr {-$edge_y + 0.2}] [expr {-$edge_x + 0.6}] [expr {$edge_y - 0.2}]
rect psc [expr {$edge_x - 0.6}] [expr {-$edge_y + 0.2}] [expr {$edge_x - 0.2}] [expr {$edge_y - 0.2}]
rect metal1 [expr {-$edge_x + 0.1}] [expr {-$edge_y + 0.1}] [expr {$edge_x - 0.1}] [expr {-$edge_y + 0.7}]
rect metal1 [expr {-$edge_x + 0.1}] [expr {$edge_y - 0.7}] [expr {$edge_x - 0.1}] [expr {$edge_y - 0.1}]
rect metal1 [expr {-$edge_x + 0.1}] [expr {-$edge_y + 0.1}] [expr {-$edge_x + 0.7}] [expr {$edge_y - 0.1}]
rect metal1 [expr {$edge_x - 0.7}] [expr {-$edge_y + 0.1}] [expr {$edge_x - 0.1}] [expr {$edge_y - 0.1}]
pin gnd metal1 -20.0 [expr {-$edge_y + 0.1}] -19.0 [expr {-$edge_y + 0.7}]

gds write build/layout/$block.gds
quit -noprompt
