v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -160 -360 0 0 0.25 0.25 {}
T {branch k is 500/2^k ohm plus its switch, so the weights follow w} -160 -330 0 0 0.25 0.25 {}
T {bit k high turns its shunt off, so code 15 has no shunt} -160 -300 0 0 0.25 0.25 {}
C {iopin.sym} -440 -160 0 0 {name=p1 lab=vcc}
C {iopin.sym} -440 -130 0 0 {name=p2 lab=gnd}
C {ipin.sym} -440 -100 0 0 {name=p5 lab=code[3]}
C {ipin.sym} -440 -70 0 0 {name=p6 lab=code[2]}
C {ipin.sym} -440 -40 0 0 {name=p7 lab=code[1]}
C {ipin.sym} -440 -10 0 0 {name=p8 lab=code[0]}
C {iopin.sym} -160 -80 0 1 {name=p3 lab=outp}
C {iopin.sym} 680 -80 0 0 {name=p4 lab=outn}
N -160 440 -160 660 {lab=outp}
N 680 440 680 660 {lab=outn}
N -160 660 -30 660 {lab=outp}
N 30 660 230 660 {lab=a0}
N 290 660 490 660 {lab=b0}
C {lab_wire.sym} 130 660 0 0 {name=l1 sig_type=std_logic lab=a0}
C {lab_wire.sym} 390 660 0 0 {name=l2 sig_type=std_logic lab=b0}
N 550 660 680 660 {lab=outn}
C {sg13g2_pr/rsil.sym} 0 660 3 0 {name=RA0 w=1u l=34.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {250 ohm} -30 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 1 1 {name=M0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 260 610 260 660 {lab=vcc}
C {lab_pin.sym} 260 610 0 1 {name=l3 sig_type=std_logic lab=vcc}
N 260 700 260 750 {lab=code[0]}
C {lab_pin.sym} 260 750 0 0 {name=l4 sig_type=std_logic lab=code[0]}
T {unit switch} 275 720 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 660 3 0 {name=RB0 w=1u l=34.8u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {250 ohm} 490 680 0 0 0.18 0.18 {}
N -160 220 -160 440 {lab=outp}
N 680 220 680 440 {lab=outn}
N -160 440 -30 440 {lab=outp}
N 30 440 230 440 {lab=a1}
N 290 440 490 440 {lab=b1}
C {lab_wire.sym} 130 440 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_wire.sym} 390 440 0 0 {name=l6 sig_type=std_logic lab=b1}
N 550 440 680 440 {lab=outn}
C {sg13g2_pr/rsil.sym} 0 440 3 0 {name=RA1 w=2u l=34.6u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {125 ohm} -30 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 460 1 1 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 260 390 260 440 {lab=vcc}
C {lab_pin.sym} 260 390 0 1 {name=l7 sig_type=std_logic lab=vcc}
N 260 480 260 530 {lab=code[1]}
C {lab_pin.sym} 260 530 0 0 {name=l8 sig_type=std_logic lab=code[1]}
T {2x switch} 275 500 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 440 3 0 {name=RB1 w=2u l=34.6u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {125 ohm} 490 460 0 0 0.18 0.18 {}
N -160 0 -160 220 {lab=outp}
N 680 0 680 220 {lab=outn}
N -160 220 -30 220 {lab=outp}
N 30 220 230 220 {lab=a2}
N 290 220 490 220 {lab=b2}
C {lab_wire.sym} 130 220 0 0 {name=l9 sig_type=std_logic lab=a2}
C {lab_wire.sym} 390 220 0 0 {name=l10 sig_type=std_logic lab=b2}
N 550 220 680 220 {lab=outn}
C {sg13g2_pr/rsil.sym} 0 220 3 0 {name=RA2 w=4u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {62.5 ohm} -30 240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 1 1 {name=M2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
N 260 170 260 220 {lab=vcc}
C {lab_pin.sym} 260 170 0 1 {name=l11 sig_type=std_logic lab=vcc}
N 260 260 260 310 {lab=code[2]}
C {lab_pin.sym} 260 310 0 0 {name=l12 sig_type=std_logic lab=code[2]}
T {4x switch} 275 280 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 220 3 0 {name=RB2 w=4u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {62.5 ohm} 490 240 0 0 0.18 0.18 {}
N -160 -80 -160 0 {lab=outp}
N 680 -80 680 0 {lab=outn}
N -160 0 -30 0 {lab=outp}
N 30 0 230 0 {lab=a3}
N 290 0 490 0 {lab=b3}
C {lab_wire.sym} 130 0 0 0 {name=l13 sig_type=std_logic lab=a3}
C {lab_wire.sym} 390 0 0 0 {name=l14 sig_type=std_logic lab=b3}
N 550 0 680 0 {lab=outn}
C {sg13g2_pr/rsil.sym} 0 0 3 0 {name=RA3 w=8u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {31.25 ohm} -30 20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 20 1 1 {name=M3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
N 260 -50 260 0 {lab=vcc}
C {lab_pin.sym} 260 -50 0 1 {name=l15 sig_type=std_logic lab=vcc}
N 260 40 260 90 {lab=code[3]}
C {lab_pin.sym} 260 90 0 0 {name=l16 sig_type=std_logic lab=code[3]}
T {8x switch} 275 60 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 0 3 0 {name=RB3 w=8u l=34.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {31.25 ohm} 490 20 0 0 0.18 0.18 {}
