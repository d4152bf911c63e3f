# microns; everything below the row mirrors about the replica at x = 20
source layout/draw.tcl
set block germ_gm

drc off
snap internal
load $block -silent

# hbt row
kitcell D1 npn13G2 Nx=1 0 42
kitcell Q1 npn13G2 Nx=3 8.5 42
kitcell QR npn13G2 Nx=1 20 42
kitcell Q2 npn13G2 Nx=3 27.8 42
kitcell D2 npn13G2 Nx=1 40 42

# collectors up to the top edge
foreach {net x1 x2} {emp 9.6 11.1 crep 19.5 20.5 emn 28.9 30.4} {
    rect metal1 $x1 43.0 $x2 43.9
    rect via1 [expr {$x1 + 0.1}] 43.5 [expr {$x2 - 0.1}] 43.85
    rect metal2 $x1 43.5 $x2 50
    pin $net metal2 $x1 49.4 $x2 50
}

# emitter resistors, straps from the emitter bands
box values 8.35 30 8.35 30
magic::gencell sg13g2::rsil RE1 w 4 l 4.44 bar 0 guard 0 m 1 nx 1
box values 27.65 30 27.65 30
magic::gencell sg13g2::rsil RE2 w 4 l 4.44 bar 0 guard 0 m 1 nx 1
box values 19.5 31 19.5 31
magic::gencell sg13g2::rsil RER w 1 l 3.03 bar 0 guard 0 m 1 nx 1
rect metal2 9.6 34.8 11.1 41.5
pin e1 metal2 9.6 38 11.1 38.5
rect metal2 28.9 34.8 30.4 41.5
pin e2 metal2 28.9 38 30.4 38.5
rect metal2 19.6 31.55 20.4 41.5
pin erep metal2 19.6 38 20.4 38.5

# substrate taps under the resistors
foreach {x1 x2} {8.35 12.35 19.0 21.0 27.65 31.65} {
    rect ptap $x1 28.0 $x2 29.2
    rect ptapc [expr {$x1 + 0.3}] 28.3 [expr {$x2 - 0.3}] 28.9
    rect metal1 $x1 28.0 $x2 29.2
}
rect metal1 5.5 28.0 34.5 28.6
pin gnd metal1 5.5 28.0 6.5 28.6

# emitter resistors down to the foot lines, which leave at the left edge
rect metal2 8.42 29.0 12.28 30.3
rect metal2 27.72 29.0 31.58 30.3
rect metal2 -3 29.0 31.58 29.6
pin gfoot metal2 -3 29.0 -2 29.6
rect metal2 19.52 30.6 20.48 31.3
rect via2 19.6 30.7 20.4 31.2
rect metal3 -3 30.6 20.48 31.3
pin rfoot metal3 -3 30.6 -2 31.3

# dummies: every terminal to a substrate tap of its own
foreach x {0 40} {
    set left [expr {$x - 1.6}]
    rect metal1 $left 40.74 [expr {$x - 0.9}] 43.25
    rect metal1 [expr {$x - 1.0}] 40.74 [expr {$x + 0.975}] 40.98
    rect metal1 [expr {$x - 1.0}] 43.01 [expr {$x + 0.925}] 43.25
    rect metal1 [expr {$x - 1.0}] 41.8 [expr {$x + 0.35}] 42.2
    rect metal1 $left 30 [expr {$x - 0.9}] 40.74
    rect ptap [expr {$x - 2.0}] 30 [expr {$x - 0.5}] 31.2
    rect ptapc [expr {$x - 1.7}] 30.3 [expr {$x - 0.8}] 30.9
    rect metal1 [expr {$x - 2.0}] 30 [expr {$x - 0.5}] 31.2
}

# input MIMs with the base on the top plate, away from the substrate; rf pins on the bottom plates
box values -2 0 -2 0
magic::gencell sg13g2::cap_cmim C1 w 18 l 18
box values 22.8 0 22.8 0
magic::gencell sg13g2::cap_cmim C2 w 18 l 18
rect metal5 6.6 -2 8.6 0.5
pin rfp metal5 6.6 -2 8.6 -1
rect metal5 31.4 -2 33.4 0.5
pin rfn metal5 31.4 -2 33.4 -1

# bases: top plate up to the base bar, with the feed resistor and the clamp on the way
foreach {net xa xb bar1 bar2} {b1 3.8 4.8 4.8 7.6 b2 35.2 36.2 32.4 35.2} {
    rect metal6 [expr {$xa - 0.6}] 18.0 [expr {$xb + 0.6}] 22.0
    rect metal5 [expr {$xa - 0.6}] 19.8 [expr {$xb + 0.6}] 22.0
    rect via5 [expr {$xa - 0.1}] 20.3 [expr {$xb + 0.1}] 21.5
    stack 1 5 $xa 20.0 $xb 21.8
    rect metal1 $xa 20.0 $xb 40.98
    rect metal1 $bar1 40.74 $bar2 40.98
    pin $net metal1 $xa 33 $xb 33.5
}
kitcell RB1 rppd w=0.5u,l=3.62u,b=0 1.5 25.0
kitcell RB2 rppd w=0.5u,l=3.62u,b=0 38.0 25.0
kitcell RBR rppd w=0.5u,l=11.405u,b=0 16.5 25.0
rect metal1 1.52 28.75 3.8 29.05
rect metal1 36.2 28.75 38.48 29.05

# vbase line under the feed resistors
rect metal2 -3 23.2 38.5 23.9
pin vbase metal2 -3 23.2 -2 23.9
foreach x {1.5 16.5 38.0} {
    rect metal1 [expr {$x + 0.02}] 23.2 [expr {$x + 0.48}] 24.87
    rect via1 [expr {$x + 0.05}] 23.3 [expr {$x + 0.45}] 23.8
}

# clamps, gates on the enb line
box values 5.6 36.0 5.6 36.0
magic::gencell sg13g2::sg13_hv_nmos MC1 w 0.3 l 0.45 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
box values 33.27 36.0 33.27 36.0
magic::gencell sg13g2::sg13_hv_nmos MC2 w 0.3 l 0.45 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
box values 17.6 32.0 17.6 32.0
magic::gencell sg13g2::sg13_lv_nmos MCR w 0.3 l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
rect metal1 4.8 36.225 5.9 36.435
rect metal1 6.43 36.225 9.6 36.435
rect metal1 9.6 36.0 10.5 36.6
rect via1 9.7 36.1 10.4 36.5
rect metal1 34.1 36.225 35.2 36.435
rect metal1 30.4 36.225 33.57 36.435
rect metal1 29.5 36.0 30.4 36.6
rect via1 29.6 36.1 30.3 36.5
rect metal1 16.5 31.6 17.0 40.98
rect metal1 16.5 40.74 19.1 40.98
rect metal1 17.6 31.6 17.9 32.435
rect metal1 16.5 31.6 17.9 31.85
pin brep metal1 16.5 34 17.0 34.5
rect metal1 18.11 31.6 18.41 32.435
rect metal1 18.11 31.6 20.4 31.85
rect metal1 19.6 31.55 20.4 32.0
rect via1 19.7 31.6 20.3 31.95
rect metal3 -3 37.6 36 38.2
pin enb metal3 -3 37.6 -2 38.2
foreach {x1 x2} {6.0 6.3 33.7 34.0 17.9 18.1} {
    set y1 [expr {$x1 == 17.9 ? 32.7 : 36.7}]
    rect metal1 $x1 $y1 $x2 37.5
    rect metal1 [expr {$x1 - 0.1}] 37.4 [expr {$x2 + 0.2}] 38.3
    rect via1 $x1 37.55 [expr {$x2 + 0.1}] 38.15
    rect metal2 [expr {$x1 - 0.1}] 37.4 [expr {$x2 + 0.2}] 38.3
    rect via2 $x1 37.55 [expr {$x2 + 0.1}] 38.15
}

gds write build/layout/$block.gds
quit -noprompt
