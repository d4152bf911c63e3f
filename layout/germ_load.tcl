# microns; outp, outn and ifcm leave at the bottom edge toward the quad and the shunt array
source layout/draw.tcl
set block germ_load

drc off
snap internal
load $block -silent

# loads, vcc strap over both top ends
box values 0 20 0 20
magic::gencell sg13g2::rsil RL1 w 4 l 78.9 bar 0 guard 0 m 1 nx 1
box values 8 20 8 20
magic::gencell sg13g2::rsil RL2 w 4 l 78.9 bar 0 guard 0 m 1 nx 1
pin vcc metal2 0 99.3 12 99.6

# centre tap
kitcell RC1 rhigh w=0.5u,l=7.045u,b=0 3.5 4.4
kitcell RC2 rhigh w=0.5u,l=7.045u,b=0 8.0 4.4

# lo filter capacitors
box values -15.2 2 -15.2 2
magic::gencell sg13g2::cap_cmim CF1 w 12 l 12
box values 14 2 14 2
magic::gencell sg13g2::cap_cmim CF2 w 12 l 12

# outp: RL1 bottom, RC1 top, CF1 top plate through a via stack beside it
rect metal2 0 19.9 4 20.3
rect metal1 1 11.5 4 12.0
rect via1 1.2 11.5 2.0 12.0
rect metal2 1 -3 2.2 20.3
pin outp metal2 1 -3 2.2 -2
rect metal6 -3.2 7.8 0.6 9.8
rect metal5 -1.6 7.8 0.6 9.8
rect via5 -1.1 8.3 0.1 9.3
stack 2 5 -1.6 7.8 0.6 9.8
rect metal2 -1.6 7.8 2.2 9.8

# outn: mirror of outp
rect metal2 8 19.9 12 20.3
rect metal1 8 11.5 11 12.0
rect via1 10.0 11.5 10.8 12.0
rect metal2 9.8 -3 11 20.3
pin outn metal2 9.8 -3 11 -2
rect metal6 11.4 7.8 15.2 9.8
rect metal5 11.4 7.8 13.6 9.8
rect via5 11.9 8.3 13.1 9.3
stack 2 5 11.4 7.8 13.6 9.8
rect metal2 9.8 7.8 13.6 9.8

# ifcm: both rhigh bottoms
rect metal1 3.5 3.8 8.5 4.3
rect via1 5.6 3.8 6.4 4.3
rect metal2 5.4 -3 6.6 4.3
pin ifcm metal2 5.4 -3 6.6 -2

# gnd: bottom plates down to substrate taps, joined along the bottom edge
foreach {x1 x2 plate} {-18.2 -15.8 -15.2 27.8 30.2 27.2} {
    rect metal5 [expr {min($x1, $plate)}] 2 [expr {max($x2, $plate)}] 15.2
    stack 1 5 $x1 2.6 $x2 14.6
    rect ptap $x1 -1.8 $x2 14.6
    rect ptapc [expr {$x1 + 0.3}] -1.5 [expr {$x2 - 0.3}] 14.3
    rect metal1 $x1 -1.8 $x2 14.6
}
rect ptap -18.2 -1.8 30.2 -0.6
rect ptapc -17.9 -1.5 29.9 -0.9
rect metal1 -18.2 -1.8 30.2 -0.6
pin gnd metal1 -18.2 -1.8 -15.8 -0.6

gds write build/layout/$block.gds
quit -noprompt
