v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=lo}
C {opin.sym} -300 -610 0 0 {name=p4 lab=lop}
C {opin.sym} -300 -580 0 0 {name=p5 lab=lon}
C {ipin.sym} -300 -550 0 0 {name=p6 lab=ib}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=en}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {enable inverter} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {enable inverter} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MBD l=0.26u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {250 ua, two tail fingers} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MBOFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {holds the tail off against the 250 ua feed} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MTAIL l=0.26u w=285u ng=57 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=54.9p ad=54.9p ps=311.96u pd=311.96u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {57 fingers of the mbd unit, 7.2 ma at tt} 1085 40 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RTOP w=0.5u l=2.647u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=vbbt}
T {1.5k, base bias divider} 1345 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MTOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 250 0 1 {name=l23 sig_type=std_logic lab=vbb}
C {lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=vbbt}
C {lab_pin.sym} 20 220 0 1 {name=l26 sig_type=std_logic lab=vcc}
T {opens the divider when off} 45 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=RBOT w=0.5u l=19.189u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 0 {name=l27 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 260 250 0 0 {name=l28 sig_type=std_logic lab=vbbb}
T {10k, bases near 1.32 v, tail headroom at slow_cold} 305 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MBOT l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 190 0 1 {name=l29 sig_type=std_logic lab=vbbb}
C {lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 250 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 220 0 1 {name=l32 sig_type=std_logic lab=gnd}
T {opens the divider when off} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MBBZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 190 0 1 {name=l33 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 760 220 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 250 0 1 {name=l35 sig_type=std_logic lab=park}
C {lab_pin.sym} 800 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {parks the bases when off} 825 260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=CBB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l37 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1040 250 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {ac ground for q2} 1085 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=RLO w=0.5u l=1.674u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l39 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1300 250 0 0 {name=l40 sig_type=std_logic lab=lo}
T {1k bias feed to the lo pin} 1345 260 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=lon}
C {lab_pin.sym} -20 440 0 0 {name=l42 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 470 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 440 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {3 ma, driven side} 45 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 280 410 0 1 {name=l45 sig_type=std_logic lab=lop}
C {lab_pin.sym} 240 440 0 0 {name=l46 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 280 470 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 440 0 1 {name=l48 sig_type=std_logic lab=gnd}
T {matched to q1} 305 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 440 0 0 {name=RL1 w=2u l=7.322u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 470 0 0 {name=l50 sig_type=std_logic lab=lop}
T {30 ohm, 90 mv drop, pole near 130 ghz} 565 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 780 440 0 0 {name=RL2 w=2u l=7.322u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 410 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 470 0 0 {name=l52 sig_type=std_logic lab=lon}
T {30 ohm} 825 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 410 0 1 {name=l53 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1020 440 0 0 {name=l54 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 1060 470 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 440 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {thick oxide, lo swings below ground when off} 1085 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 410 0 1 {name=l57 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1280 440 0 0 {name=l58 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 1320 470 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 440 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {base clamp} 1345 480 0 0 0.18 0.18 {}
C {ipin.sym} -300 -490 0 0 {name=p108 lab=park}
C {ipin.sym} -300 -460 0 0 {name=p109 lab=enfb}
