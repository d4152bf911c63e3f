v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 -260 0 0 {name=p1 lab=gnd}
C {ipin.sym} 0 340 3 0 {name=p2 lab=rfp}
C {ipin.sym} 1100 340 3 0 {name=p3 lab=rfn}
C {iopin.sym} 220 -200 3 0 {name=p4 lab=emp}
C {iopin.sym} 1320 -200 3 0 {name=p5 lab=emn}
C {ipin.sym} -150 -230 0 0 {name=p6 lab=vbase}
C {iopin.sym} 820 -200 3 0 {name=p7 lab=crep}
C {ipin.sym} -150 -200 0 0 {name=p8 lab=enb}
C {iopin.sym} -150 -170 0 0 {name=p9 lab=gfoot}
C {iopin.sym} -150 -140 0 0 {name=p10 lab=rfoot}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -150 -330 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {2.5 ma, nx 3, vbc up to 0.45 v} 230 -60 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=gnd}
N 220 -30 220 -200 {lab=emp}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pf, 3 ohm at 94 ghz,
top plate on the base} -170 90 0 0 0.18 0.18 {}
N 0 70 0 0 {lab=b1}
N 0 0 180 0 {lab=b1}
C {lab_pin.sym} 0 0 0 0 {name=l2 sig_type=std_logic lab=b1}
N 0 130 0 340 {lab=rfp}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RB1 w=0.5u l=3.620u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2k feed, light on the input} 110 -150 0 0 0.18 0.18 {}
C {lab_pin.sym} 100 -130 0 0 {name=l3 sig_type=std_logic lab=vbase}
N 100 -70 100 0 {lab=b1}
C {sg13g2_pr/rsil.sym} 220 250 0 0 {name=RE1 w=4u l=4.440u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {10 ohm, 25 mv, to the foot switch} 240 240 0 0 0.18 0.18 {}
N 220 30 220 220 {lab=e1}
C {lab_pin.sym} 220 280 0 0 {name=l4 sig_type=std_logic lab=gfoot}
C {lab_pin.sym} 220 60 0 1 {name=l5 sig_type=std_logic lab=e1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 140 0 0 {name=MC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide: rf swings
below ground when off} -60 180 0 0 0.18 0.18 {}
N 120 110 120 0 {lab=b1}
N 120 170 120 190 {lab=e1}
N 120 190 220 190 {lab=e1}
C {lab_pin.sym} 80 140 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 140 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {matched to q1} 1330 -60 0 0 0.18 0.18 {}
C {lab_pin.sym} 1320 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
N 1320 -30 1320 -200 {lab=emn}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pf} 930 90 0 0 0.18 0.18 {}
N 1100 70 1100 0 {lab=b2}
N 1100 0 1280 0 {lab=b2}
C {lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=b2}
N 1100 130 1100 340 {lab=rfn}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RB2 w=0.5u l=3.620u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {2k feed} 1210 -150 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 -130 0 0 {name=l10 sig_type=std_logic lab=vbase}
N 1200 -70 1200 0 {lab=b2}
C {sg13g2_pr/rsil.sym} 1320 250 0 0 {name=RE2 w=4u l=4.440u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {10 ohm} 1340 240 0 0 0.18 0.18 {}
N 1320 30 1320 220 {lab=e2}
C {lab_pin.sym} 1320 280 0 0 {name=l11 sig_type=std_logic lab=gfoot}
C {lab_pin.sym} 1320 60 0 1 {name=l12 sig_type=std_logic lab=e2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 140 0 0 {name=MC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {base clamp, thick oxide} 1040 180 0 0 0.18 0.18 {}
N 1220 110 1220 0 {lab=b2}
N 1220 170 1220 190 {lab=e2}
N 1220 190 1320 190 {lab=e2}
C {lab_pin.sym} 1180 140 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 140 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
T {one third of q1,
same density} 830 -60 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 0 0 1 {name=l15 sig_type=std_logic lab=gnd}
N 820 -30 820 -200 {lab=crep}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RBR w=0.5u l=11.405u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {6k, 3x rb for equal drop} 710 -150 0 0 0.18 0.18 {}
C {lab_pin.sym} 700 -130 0 0 {name=l16 sig_type=std_logic lab=vbase}
N 700 -70 700 0 {lab=brep}
N 700 0 780 0 {lab=brep}
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=brep}
C {sg13g2_pr/rsil.sym} 820 250 0 0 {name=RER w=1u l=3.030u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {30 ohm, 3x re, own foot} 840 240 0 0 0.18 0.18 {}
N 820 30 820 220 {lab=erep}
C {lab_pin.sym} 820 280 0 0 {name=l18 sig_type=std_logic lab=rfoot}
C {lab_pin.sym} 820 60 0 1 {name=l19 sig_type=std_logic lab=erep}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MCR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {replica base clamp} 500 190 0 0 0.18 0.18 {}
N 620 110 620 0 {lab=brep}
N 620 0 700 0 {lab=brep}
N 620 170 620 190 {lab=erep}
N 620 190 820 190 {lab=erep}
C {lab_pin.sym} 580 140 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 140 0 1 {name=l21 sig_type=std_logic lab=gnd}
