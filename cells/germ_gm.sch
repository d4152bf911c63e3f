v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=rfp}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=rfn}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=emp}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=emn}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=iref}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=en}
C {opin.sym} -300 -460 0 0 {name=p9 lab=vbias}
C {ipin.sym} -300 -430 0 0 {name=p10 lab=vbase}
C {opin.sym} -300 -400 0 0 {name=p11 lab=ibal}
C {opin.sym} -300 -370 0 0 {name=p12 lab=ibif}
C {opin.sym} -300 -340 0 0 {name=p13 lab=ibdet}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MREF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {long l, iref pin near 0.65 v} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {under 20 mv at 100 ua when off} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNP l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {1:1 copy of iref} 1085 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPREF l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {100 ua reference} 1345 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=pref}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vcc}
T {cuts the pmos mirror when off} 45 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPIR l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {lab_pin.sym} 280 250 0 1 {name=l29 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=pref}
C {lab_pin.sym} 280 190 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 220 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {8x, 0.8 ma into the replica} 305 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPBAL l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 250 0 1 {name=l33 sig_type=std_logic lab=ibal}
C {lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=pref}
C {lab_pin.sym} 540 190 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 220 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {50 ua to the balun} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPIF l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 800 250 0 1 {name=l37 sig_type=std_logic lab=ibif}
C {lab_pin.sym} 760 220 0 0 {name=l38 sig_type=std_logic lab=pref}
C {lab_pin.sym} 800 190 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 220 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {50 ua to the if amplifier} 825 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPDET l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1060 250 0 1 {name=l41 sig_type=std_logic lab=ibdet}
C {lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1060 190 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1060 220 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {50 ua to the detector} 1085 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MPG l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 250 0 1 {name=l45 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1280 220 0 0 {name=l46 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 190 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 220 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {50 ua for the cascode gate} 1345 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=gref}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=gref}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=gs}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {same density as mcas} 45 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RG w=0.5u l=19.189u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 410 0 0 {name=l53 sig_type=std_logic lab=gs}
C {lab_pin.sym} 260 470 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {10k, replica collector near 0.5 v} 305 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 410 0 1 {name=l55 sig_type=std_logic lab=gref}
C {lab_pin.sym} 500 440 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 470 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 440 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {pulls the gate down when off} 565 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MCAS l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 800 410 0 1 {name=l59 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 760 440 0 0 {name=l60 sig_type=std_logic lab=gref}
C {lab_pin.sym} 800 470 0 1 {name=l61 sig_type=std_logic lab=crep}
C {lab_pin.sym} 800 440 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {16x mgd, holds the replica collector} 825 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RBR w=0.5u l=11.404u model=rppd body=gnd spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CX model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l71 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 260 690 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {dominant pole of the bias loop} 305 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MXOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 630 0 1 {name=l73 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 500 660 0 0 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 690 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 660 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {grounds the bias line when off} 565 700 0 0 0.18 0.18 {}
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
C {lab_pin.sym} 0 850 0 0 {name=l85 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 0 910 0 0 {name=l86 sig_type=std_logic lab=b1}
T {0.5 pf, 3 ohm at 94 ghz} 45 920 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l87 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 260 910 0 0 {name=l88 sig_type=std_logic lab=b2}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1070 0 1 {name=l101 sig_type=std_logic lab=b1}
C {lab_pin.sym} -20 1100 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1130 0 1 {name=l103 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 1100 0 1 {name=l104 sig_type=std_logic lab=gnd}
T {base clamp, under 1 ff} 45 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1070 0 1 {name=l105 sig_type=std_logic lab=b2}
C {lab_pin.sym} 240 1100 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1130 0 1 {name=l107 sig_type=std_logic lab=e2}
C {lab_pin.sym} 280 1100 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {base clamp} 305 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 520 1100 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l109 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 1130 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {base wiring} 565 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 780 1100 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=l111 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 1130 0 0 {name=l112 sig_type=std_logic lab=gnd}
T {base wiring} 825 1140 0 0 0.18 0.18 {}
