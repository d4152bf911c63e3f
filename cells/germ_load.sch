v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=outn}
C {opin.sym} -300 -580 0 0 {name=p5 lab=ifcm}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RL1 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {140 ohm, 0.34 v drop} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 260 0 0 0 {name=RL2 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=outn}
T {140 ohm} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CF1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 30 0 0 {name=l6 sig_type=std_logic lab=gnd}
T {0.2 pf lo filter} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CF2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 30 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {0.2 pf lo filter} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=RC1 w=0.5u l=7.045u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=ifcm}
T {20k centre tap} 1085 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RC2 w=0.5u l=7.045u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 30 0 0 {name=l12 sig_type=std_logic lab=ifcm}
T {20k centre tap} 1345 40 0 0 0.18 0.18 {}
