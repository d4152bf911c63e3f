v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -580 0 0 {name=p5 lab=ifp}
C {opin.sym} -300 -550 0 0 {name=p6 lab=ifn}
C {ipin.sym} -300 -520 0 0 {name=p7 lab=ib}
C {ipin.sym} -300 -490 0 0 {name=p8 lab=en}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {parks only once the foot is open} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {parks only once the foot is open} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 520 220 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 190 0 1 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=brep}
C {lab_pin.sym} 540 250 0 1 {name=l35 sig_type=std_logic lab=erep}
C {lab_pin.sym} 540 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {one eighth of a pair device, 0.5 mA in at ib} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=RBR w=0.5u l=23.081u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 0 {name=l37 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 250 0 0 {name=l38 sig_type=std_logic lab=brep}
T {12k, 8x rb for equal base-current drop} 825 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1040 220 0 0 {name=RER w=1u l=71.4u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l39 sig_type=std_logic lab=erep}
C {lab_pin.sym} 1040 250 0 0 {name=l40 sig_type=std_logic lab=irfoot}
T {504 ohm, 8x (re + 2 rt)} 1085 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MRZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 190 0 1 {name=l41 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 220 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 250 0 1 {name=l43 sig_type=std_logic lab=park}
C {lab_pin.sym} 1320 220 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {parks the bias when off} 1345 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RB1 w=0.5u l=2.647u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 0 470 0 0 {name=l46 sig_type=std_logic lab=bp}
T {1.5k base bias} 45 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 260 440 0 0 {name=RB2 w=0.5u l=2.647u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 410 0 0 {name=l47 sig_type=std_logic lab=ib}
C {lab_pin.sym} 260 470 0 0 {name=l48 sig_type=std_logic lab=bn}
T {1.5k base bias} 305 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 520 440 0 0 {name=CC1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 470 0 0 {name=l50 sig_type=std_logic lab=bp}
T {0.6 pf, settles in under 1 ns} 565 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=CC2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 780 470 0 0 {name=l52 sig_type=std_logic lab=bn}
T {0.6 pf coupling} 825 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1060 410 0 1 {name=l53 sig_type=std_logic lab=ifn}
C {lab_pin.sym} 1020 440 0 0 {name=l54 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1060 470 0 1 {name=l55 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1060 440 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {4 ma, low rb and re} 1085 480 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1320 410 0 1 {name=l57 sig_type=std_logic lab=ifp}
C {lab_pin.sym} 1280 440 0 0 {name=l58 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1320 470 0 1 {name=l59 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1320 440 0 1 {name=l60 sig_type=std_logic lab=gnd}
T {matched to q1} 1345 480 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 0 660 0 0 {name=RE1 w=8u l=2.15u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l61 sig_type=std_logic lab=e1}
C {lab_pin.sym} 0 690 0 0 {name=l62 sig_type=std_logic lab=et}
T {3 ohm degeneration} 45 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 260 660 0 0 {name=RE2 w=8u l=2.15u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 630 0 0 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 260 690 0 0 {name=l64 sig_type=std_logic lab=et}
T {3 ohm degeneration} 305 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 660 0 0 {name=RT w=8u l=33.041u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 630 0 0 {name=l65 sig_type=std_logic lab=et}
C {lab_pin.sym} 520 690 0 0 {name=l66 sig_type=std_logic lab=ifoot}
T {30 ohm, degenerates the common mode only, to the foot} 565 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 780 660 0 0 {name=RL1 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 630 0 0 {name=l67 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 690 0 0 {name=l68 sig_type=std_logic lab=ifn}
T {140 ohm, 0.56 v drop} 825 700 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 1040 660 0 0 {name=RL2 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1040 690 0 0 {name=l70 sig_type=std_logic lab=ifp}
T {140 ohm} 1085 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 630 0 1 {name=l71 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1280 660 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 690 0 1 {name=l73 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1320 660 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {base clamp} 1345 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 850 0 1 {name=l75 sig_type=std_logic lab=bn}
C {lab_pin.sym} -20 880 0 0 {name=l76 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 910 0 1 {name=l77 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 880 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {base clamp} 45 920 0 0 0.18 0.18 {}
C {ipin.sym} -300 -460 0 0 {name=p109 lab=park}
C {ipin.sym} -300 -430 0 0 {name=p110 lab=enf}
C {ipin.sym} -300 -400 0 0 {name=p111 lab=enfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MFI l=0.13u w=640u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=123.1p ad=121.6p ps=699.24u pd=688.64u}
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=ifoot}
C {lab_pin.sym} -20 1100 0 0 {name=l80 sig_type=std_logic lab=enf}
C {lab_pin.sym} 20 1130 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1100 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {pair foot, on after the bias} 45 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MFIR l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 280 1070 0 1 {name=l83 sig_type=std_logic lab=irfoot}
C {lab_pin.sym} 240 1100 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 1130 0 1 {name=l85 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1100 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {replica foot, 1/16 for the same drop} 305 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1070 0 1 {name=l87 sig_type=std_logic lab=ifoot}
C {lab_pin.sym} 500 1100 0 0 {name=l88 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 540 1130 0 1 {name=l89 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 1100 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {parks the pair emitters} 565 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MPIR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 1070 0 1 {name=l91 sig_type=std_logic lab=irfoot}
C {lab_pin.sym} 760 1100 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 1130 0 1 {name=l93 sig_type=std_logic lab=park}
C {lab_pin.sym} 800 1100 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {parks the replica emitter} 825 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MCQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 1070 0 1 {name=l95 sig_type=std_logic lab=brep}
C {lab_pin.sym} 1020 1100 0 0 {name=l96 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 1130 0 1 {name=l97 sig_type=std_logic lab=erep}
C {lab_pin.sym} 1060 1100 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {replica base clamp} 1085 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1350 0 1 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 1320 0 0 {name=l100 sig_type=std_logic lab=enf}
C {lab_pin.sym} 20 1290 0 1 {name=l101 sig_type=std_logic lab=nor_stack}
C {lab_pin.sym} 20 1320 0 1 {name=l102 sig_type=std_logic lab=vcc}
T {parks only once the foot is open} 45 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 280 1290 0 1 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 1320 0 0 {name=l104 sig_type=std_logic lab=enf}
C {lab_pin.sym} 280 1350 0 1 {name=l105 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1320 0 1 {name=l106 sig_type=std_logic lab=gnd}
T {parks only once the foot is open} 305 1360 0 0 0.18 0.18 {}
