v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=gnd}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=rfp}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=rfn}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=emp}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=emn}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=vbase}
C {iopin.sym} -300 -520 0 0 {name=p7 lab=crep}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=enb}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RBR w=0.5u l=11.405u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l63 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1040 470 0 0 {name=l64 sig_type=std_logic lab=brep}
T {6k, 3x rb for equal base-current drop} 1085 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 410 0 1 {name=l65 sig_type=std_logic lab=crep}
C {lab_pin.sym} 1280 440 0 0 {name=l66 sig_type=std_logic lab=brep}
C {lab_pin.sym} 1320 470 0 1 {name=l67 sig_type=std_logic lab=erep}
C {lab_pin.sym} 1320 440 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {one third of a transconductor device} 1345 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 0 660 0 0 {name=RER w=1u l=3.030u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l69 sig_type=std_logic lab=erep}
C {lab_pin.sym} 0 690 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {30 ohm, 3x re} 45 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MCR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 630 0 1 {name=l77 sig_type=std_logic lab=brep}
C {lab_pin.sym} 760 660 0 0 {name=l78 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 690 0 1 {name=l79 sig_type=std_logic lab=erep}
C {lab_pin.sym} 800 660 0 1 {name=l80 sig_type=std_logic lab=gnd}
T {replica base clamp} 825 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=RB1 w=0.5u l=3.620u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l81 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1040 690 0 0 {name=l82 sig_type=std_logic lab=b1}
T {2k bias feed, light load on the input} 1085 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 660 0 0 {name=RB2 w=0.5u l=3.620u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 630 0 0 {name=l83 sig_type=std_logic lab=vbase}
C {lab_pin.sym} 1300 690 0 0 {name=l84 sig_type=std_logic lab=b2}
T {2k bias feed} 1345 700 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 910 0 0 {name=l86 sig_type=std_logic lab=rfp}
T {0.5 pf, 3 ohm at 94 ghz, top plate on the base} 45 920 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l87 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 910 0 0 {name=l88 sig_type=std_logic lab=rfn}
T {0.5 pf input coupling} 305 920 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 520 880 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 540 850 0 1 {name=l89 sig_type=std_logic lab=emp}
C {lab_pin.sym} 500 880 0 0 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 910 0 1 {name=l91 sig_type=std_logic lab=e1}
C {lab_pin.sym} 540 880 0 1 {name=l92 sig_type=std_logic lab=gnd}
T {2.4 ma, vbe 0.90 v at slow_cold} 565 920 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 780 880 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 800 850 0 1 {name=l93 sig_type=std_logic lab=emn}
C {lab_pin.sym} 760 880 0 0 {name=l94 sig_type=std_logic lab=b2}
C {lab_pin.sym} 800 910 0 1 {name=l95 sig_type=std_logic lab=e2}
C {lab_pin.sym} 800 880 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {matched to q1} 825 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1040 880 0 0 {name=RE1 w=4u l=4.440u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l97 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1040 910 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {10 ohm, 25 mv degeneration} 1085 920 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1300 880 0 0 {name=RE2 w=4u l=4.440u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l99 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1300 910 0 0 {name=l100 sig_type=std_logic lab=gnd}
T {10 ohm} 1345 920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1070 0 1 {name=l101 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1130 0 1 {name=l103 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 1100 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {thick oxide, the rf swings below ground when off} 45 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1070 0 1 {name=l105 sig_type=std_logic lab=b2}
C {lab_pin.sym} 240 1100 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1130 0 1 {name=l107 sig_type=std_logic lab=e2}
C {lab_pin.sym} 280 1100 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {base clamp} 305 1140 0 0 0.18 0.18 {}
