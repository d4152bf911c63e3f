v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 560 0 0 {name=p2 lab=gnd}
C {ipin.sym} 120 280 3 0 {name=p3 lab=emp}
C {ipin.sym} 520 280 3 0 {name=p4 lab=emn}
C {ipin.sym} -200 100 0 0 {name=p5 lab=lop}
C {ipin.sym} -200 130 0 0 {name=p6 lab=lon}
C {opin.sym} 300 -220 3 0 {name=p7 lab=outp}
C {opin.sym} 340 -220 3 0 {name=p8 lab=outn}
C {ipin.sym} -200 420 0 0 {name=p9 lab=en}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -200 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 420 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MC4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {nx 3, 2.5 ma when on,
same density as gm} 40 -75 0 0 0.18 0.18 {}
T {matched to q1} 240 -60 0 0 0.18 0.18 {}
T {matched to q1} 440 -60 0 0 0.18 0.18 {}
T {matched to q1} 640 -60 0 0 0.18 0.18 {}
T {pmos because the base
sits near vcc, minimum
w for under 2 ff on rf} 40 490 0 0 0.18 0.18 {}
T {base clamp} 240 490 0 0 0.18 0.18 {}
T {base clamp} 440 490 0 0 0.18 0.18 {}
T {base clamp} 640 490 0 0 0.18 0.18 {}
N 20 -30 20 -140 {lab=outp}
N 620 -30 620 -140 {lab=outp}
N 20 -140 300 -140 {lab=outp}
N 300 -140 620 -140 {lab=outp}
N 300 -140 300 -220 {lab=outp}
N 220 -30 220 -100 {lab=outn}
N 420 -30 420 -100 {lab=outn}
N 220 -100 340 -100 {lab=outn}
N 340 -100 420 -100 {lab=outn}
N 340 -100 340 -220 {lab=outn}
N -20 0 -40 0 {lab=lop}
N -40 0 -40 100 {lab=lop}
N 380 0 360 0 {lab=lop}
N 360 0 360 100 {lab=lop}
N -200 100 -40 100 {lab=lop}
N -40 100 360 100 {lab=lop}
N 180 0 160 0 {lab=lon}
N 160 0 160 130 {lab=lon}
N 580 0 560 0 {lab=lon}
N 560 0 560 130 {lab=lon}
N -200 130 160 130 {lab=lon}
N 160 130 560 130 {lab=lon}
N 20 30 20 200 {lab=emp}
N 220 30 220 200 {lab=emp}
N 20 200 120 200 {lab=emp}
N 120 200 220 200 {lab=emp}
N 120 200 120 280 {lab=emp}
N 420 30 420 200 {lab=emn}
N 620 30 620 200 {lab=emn}
N 420 200 520 200 {lab=emn}
N 520 200 620 200 {lab=emn}
N 520 200 520 280 {lab=emn}
N -200 420 -20 420 {lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 390 0 1 {name=l5 sig_type=std_logic lab=emp}
C {lab_pin.sym} 20 450 0 1 {name=l6 sig_type=std_logic lab=lop}
C {lab_pin.sym} 20 420 0 1 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 390 0 1 {name=l8 sig_type=std_logic lab=emp}
C {lab_pin.sym} 220 450 0 1 {name=l9 sig_type=std_logic lab=lon}
C {lab_pin.sym} 220 420 0 1 {name=l10 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 420 0 0 {name=l11 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 390 0 1 {name=l12 sig_type=std_logic lab=emn}
C {lab_pin.sym} 420 450 0 1 {name=l13 sig_type=std_logic lab=lop}
C {lab_pin.sym} 420 420 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 420 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 390 0 1 {name=l16 sig_type=std_logic lab=emn}
C {lab_pin.sym} 620 450 0 1 {name=l17 sig_type=std_logic lab=lon}
C {lab_pin.sym} 620 420 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 420 0 0 {name=l19 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MSP l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 390 0 1 {name=l20 sig_type=std_logic lab=emp}
C {lab_pin.sym} 780 420 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 450 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 420 0 1 {name=l23 sig_type=std_logic lab=gnd}
T {emitter sink, about 25 ua, pulls emp off vcc before the foot closes} 845 460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MSN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 390 0 1 {name=l24 sig_type=std_logic lab=emn}
C {lab_pin.sym} 980 420 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 450 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 420 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {emitter sink} 1045 460 0 0 0.18 0.18 {}
