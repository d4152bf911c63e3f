v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=emp}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=emn}
C {ipin.sym} -300 -580 0 0 {name=p5 lab=lop}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=lon}
C {opin.sym} -300 -520 0 0 {name=p7 lab=outp}
C {opin.sym} -300 -490 0 0 {name=p8 lab=outn}
C {ipin.sym} -300 -460 0 0 {name=p9 lab=en}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=lop}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=emp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {1.25 ma, vbe 0.87 v at slow_cold} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=lon}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=emp}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {matched} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=lop}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=emn}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {matched} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=lon}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=emn}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {matched} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 30 0 1 {name=l17 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {clamp near vcc, under 1 ff} 1085 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=emp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {clamp near vcc} 1345 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=lop}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=emn}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {clamp near vcc} 45 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 250 0 1 {name=l29 sig_type=std_logic lab=lon}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 190 0 1 {name=l31 sig_type=std_logic lab=emn}
C {lab_pin.sym} 280 220 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {clamp near vcc} 305 260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 220 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l33 sig_type=std_logic lab=emp}
C {lab_pin.sym} 520 250 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {emitter wiring} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 780 220 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=l35 sig_type=std_logic lab=emn}
C {lab_pin.sym} 780 250 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {emitter wiring} 825 260 0 0 0.18 0.18 {}
