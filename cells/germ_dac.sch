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
C {ipin.sym} -300 -580 0 0 {name=p5 lab=code[3]}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=code[2]}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=code[1]}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=code[0]}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
T {branch k is 500/2^k ohm plus its switch, so the weights follow w} -300 -790 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RA0 w=1u l=34.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=a0}
T {250 ohm} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 280 30 0 1 {name=l3 sig_type=std_logic lab=a0}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=b0}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=vcc}
T {unit switch} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 0 0 0 {name=RB0 w=1u l=34.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=outn}
T {250 ohm} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 780 0 0 0 {name=RA1 w=2u l=34.6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=a1}
T {125 ohm} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1060 30 0 1 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1020 0 0 0 {name=l12 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=vcc}
T {2x switch} 1085 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=RB1 w=2u l=34.6u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1300 30 0 0 {name=l16 sig_type=std_logic lab=outn}
T {125 ohm} 1345 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=RA2 w=4u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 250 0 0 {name=l18 sig_type=std_logic lab=a2}
T {62.5 ohm} 45 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 280 250 0 1 {name=l19 sig_type=std_logic lab=a2}
C {lab_pin.sym} 240 220 0 0 {name=l20 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 280 190 0 1 {name=l21 sig_type=std_logic lab=b2}
C {lab_pin.sym} 280 220 0 1 {name=l22 sig_type=std_logic lab=vcc}
T {4x switch} 305 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 220 0 0 {name=RB2 w=4u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 0 {name=l23 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 250 0 0 {name=l24 sig_type=std_logic lab=outn}
T {62.5 ohm} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 780 220 0 0 {name=RA3 w=8u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 250 0 0 {name=l26 sig_type=std_logic lab=a3}
T {31.25 ohm} 825 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1060 250 0 1 {name=l27 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1020 220 0 0 {name=l28 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 1060 190 0 1 {name=l29 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1060 220 0 1 {name=l30 sig_type=std_logic lab=vcc}
T {8x switch} 1085 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1300 220 0 0 {name=RB3 w=8u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l31 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1300 250 0 0 {name=l32 sig_type=std_logic lab=outn}
T {31.25 ohm} 1345 260 0 0 0.18 0.18 {}
