v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -640 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=en}
C {opin.sym} -300 -580 0 0 {name=p5 lab=enb}
C {opin.sym} -300 -550 0 0 {name=p6 lab=vbias}
C {iopin.sym} -300 -520 0 0 {name=p7 lab=crep}
C {opin.sym} -300 -490 0 0 {name=p8 lab=ibal}
C {opin.sym} -300 -460 0 0 {name=p9 lab=ibif}
C {opin.sym} -300 -430 0 0 {name=p10 lab=ibdet}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {drives the feed switches} 45 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {drives the feed switches} 305 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MREF l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {long l, iref pin near 0.65 V} 565 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MSH l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {under 20 mv at 100 ua when off} 825 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPREF l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {100 uA reference, two 4u/0.5u unit fingers} 1345 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPIR l=0.5u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.48p ad=10.48p ps=61.24u pd=61.24u}
C {lab_pin.sym} 280 250 0 1 {name=l29 sig_type=std_logic lab=feed_rep}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=pref}
C {lab_pin.sym} 280 190 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 280 220 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {13 units, 0.65 mA into the replica} 305 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPBAL l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {lab_pin.sym} 540 250 0 1 {name=l33 sig_type=std_logic lab=ibal}
C {lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=pref}
C {lab_pin.sym} 540 190 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 220 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {5 units, 250 uA to the balun} 565 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPIF l=0.5u w=38u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.36p ad=7.22p ps=50u pd=41.8u}
C {lab_pin.sym} 800 250 0 1 {name=l37 sig_type=std_logic lab=feed_if}
C {lab_pin.sym} 760 220 0 0 {name=l38 sig_type=std_logic lab=pref}
C {lab_pin.sym} 800 190 0 1 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 220 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {9.5 units, 0.48 mA into the IF replica, the pair as before the cascodes} 825 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPDET l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1060 250 0 1 {name=l41 sig_type=std_logic lab=ibdet}
C {lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1060 190 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1060 220 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {one unit, 50 uA to the detector} 1085 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MPG l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 250 0 1 {name=l45 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1280 220 0 0 {name=l46 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 190 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1320 220 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {one unit, 50 uA for the cascode gate} 1345 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MGD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=gref}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=gref}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=gs}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {same density as mcas} 45 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MGOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 410 0 1 {name=l55 sig_type=std_logic lab=gref}
C {lab_pin.sym} 500 440 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 470 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 440 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {pulls the gate down when off} 565 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MCAS l=0.13u w=52u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.855p ad=9.88p ps=65.18u pd=58.08u}
C {lab_pin.sym} 800 410 0 1 {name=l59 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 760 440 0 0 {name=l60 sig_type=std_logic lab=gref}
C {lab_pin.sym} 800 470 0 1 {name=l61 sig_type=std_logic lab=crep}
C {lab_pin.sym} 800 440 0 1 {name=l62 sig_type=std_logic lab=gnd}
T {13x mgd, holds the replica collector, low density for mpg headroom} 825 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CX model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l71 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 260 690 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {dominant pole of the bias loop} 305 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MXOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 630 0 1 {name=l73 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 500 660 0 0 {name=l74 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 540 690 0 1 {name=l75 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 660 0 1 {name=l76 sig_type=std_logic lab=gnd}
T {parks the bias line when off} 565 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNS l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 1290 0 1 {name=l200 sig_type=std_logic lab=gs}
C {lab_pin.sym} -20 1320 0 0 {name=l201 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 1350 0 1 {name=l202 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1320 0 1 {name=l203 sig_type=std_logic lab=gnd}
T {sinks 100 uA, half through qd} 45 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MNQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 1290 0 1 {name=l204 sig_type=std_logic lab=qb}
C {lab_pin.sym} 240 1320 0 0 {name=l205 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 280 1350 0 1 {name=l206 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1320 0 1 {name=l207 sig_type=std_logic lab=gnd}
T {50 uA through rq} 305 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 520 1320 0 0 {name=RQ w=0.5u l=128u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1290 0 0 {name=l208 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 520 1350 0 0 {name=l209 sig_type=std_logic lab=rq_tap}
T {2.1k rsil like the balun loads, so the drop follows theirs} 565 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 780 1320 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1290 0 1 {name=l210 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 760 1320 0 0 {name=l211 sig_type=std_logic lab=qb}
C {lab_pin.sym} 800 1350 0 1 {name=l212 sig_type=std_logic lab=gs}
C {lab_pin.sym} 800 1320 0 1 {name=l213 sig_type=std_logic lab=gnd}
T {copy of a quad vbe, so crep follows the pair collectors} 825 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=MQC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 1350 0 1 {name=l214 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1020 1320 0 0 {name=l215 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 1290 0 1 {name=l216 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1060 1320 0 1 {name=l217 sig_type=std_logic lab=vcc}
T {clamps qd when off} 1085 1360 0 0 0.18 0.18 {}
C {opin.sym} -300 -400 0 0 {name=p111 lab=park}
C {opin.sym} -300 -370 0 0 {name=p112 lab=enf}
C {opin.sym} -300 -340 0 0 {name=p113 lab=enfb}
C {iopin.sym} -300 -310 0 0 {name=p114 lab=gfoot}
C {iopin.sym} -300 -280 0 0 {name=p115 lab=rfoot}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1570 0 1 {name=l218 sig_type=std_logic lab=pt}
C {lab_pin.sym} -20 1540 0 0 {name=l219 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1510 0 1 {name=l220 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1540 0 1 {name=l221 sig_type=std_logic lab=vcc}
T {park held whenever vcc is up} 45 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 260 1540 0 0 {name=RPA w=0.5u l=9.2u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1510 0 0 {name=l222 sig_type=std_logic lab=pt}
C {lab_pin.sym} 260 1570 0 0 {name=l223 sig_type=std_logic lab=park}
T {25k} 305 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 520 1540 0 0 {name=RPB w=0.5u l=4.8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l224 sig_type=std_logic lab=park}
C {lab_pin.sym} 520 1570 0 0 {name=l225 sig_type=std_logic lab=gnd}
T {13k, park near 0.55 v} 565 1580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=MD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1790 0 1 {name=l242 sig_type=std_logic lab=enf}
C {lab_pin.sym} 500 1760 0 0 {name=l243 sig_type=std_logic lab=ready1b}
C {lab_pin.sym} 540 1730 0 1 {name=l244 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 1760 0 1 {name=l245 sig_type=std_logic lab=vcc}
T {weak, foot closes over about 5 ns} 565 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=MD2N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 800 1730 0 1 {name=l246 sig_type=std_logic lab=enf}
C {lab_pin.sym} 760 1760 0 0 {name=l247 sig_type=std_logic lab=ready1b}
C {lab_pin.sym} 800 1790 0 1 {name=l248 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 1760 0 1 {name=l249 sig_type=std_logic lab=gnd}
T {strong, foot opens at once on disable} 825 1800 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MFG l=0.13u w=600u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=115.5p ad=114p ps=656.2u pd=645.6u}
C {lab_pin.sym} 20 1950 0 1 {name=l250 sig_type=std_logic lab=gfoot}
C {lab_pin.sym} -20 1980 0 0 {name=l251 sig_type=std_logic lab=enf}
C {lab_pin.sym} 20 2010 0 1 {name=l252 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1980 0 1 {name=l253 sig_type=std_logic lab=gnd}
T {pair foot, 2 ohm, first} 45 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=MFR l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 280 1950 0 1 {name=l254 sig_type=std_logic lab=rfoot}
C {lab_pin.sym} 240 1980 0 0 {name=l255 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 2010 0 1 {name=l256 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1980 0 1 {name=l257 sig_type=std_logic lab=gnd}
T {replica foot, 1/6 for the same drop} 305 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1950 0 1 {name=l258 sig_type=std_logic lab=gfoot}
C {lab_pin.sym} 500 1980 0 0 {name=l259 sig_type=std_logic lab=open1}
C {lab_pin.sym} 540 2010 0 1 {name=l260 sig_type=std_logic lab=park}
C {lab_pin.sym} 540 1980 0 1 {name=l261 sig_type=std_logic lab=gnd}
T {parks the pair emitters while the foot is open} 565 2020 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 1950 0 1 {name=l262 sig_type=std_logic lab=rfoot}
C {lab_pin.sym} 760 1980 0 0 {name=l263 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 2010 0 1 {name=l264 sig_type=std_logic lab=park}
C {lab_pin.sym} 800 1980 0 1 {name=l265 sig_type=std_logic lab=gnd}
T {parks the replica emitter} 825 2020 0 0 0.18 0.18 {}
C {opin.sym} -300 -250 0 0 {name=p116 lab=enf2}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RD2 w=0.5u l=23.08u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l266 sig_type=std_logic lab=enf}
C {lab_pin.sym} 0 2230 0 0 {name=l267 sig_type=std_logic lab=ed2}
T {12k, second stage} 45 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 260 2200 0 0 {name=CD2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l268 sig_type=std_logic lab=ed2}
C {lab_pin.sym} 260 2230 0 0 {name=l269 sig_type=std_logic lab=gnd}
T {0.6 pf, if bases settle first} 305 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MDR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 2170 0 1 {name=l270 sig_type=std_logic lab=ed2}
C {lab_pin.sym} 500 2200 0 0 {name=l271 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 2230 0 1 {name=l272 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 2200 0 1 {name=l273 sig_type=std_logic lab=gnd}
T {resets at once when off} 565 2240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MD4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2450 0 1 {name=l282 sig_type=std_logic lab=enf2}
C {lab_pin.sym} -20 2420 0 0 {name=l283 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 20 2390 0 1 {name=l284 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2420 0 1 {name=l285 sig_type=std_logic lab=vcc}
T {weak, if and detector feet ramp slowly} 45 2460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=MD4N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 280 2390 0 1 {name=l286 sig_type=std_logic lab=enf2}
C {lab_pin.sym} 240 2420 0 0 {name=l287 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 280 2450 0 1 {name=l288 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 2420 0 1 {name=l289 sig_type=std_logic lab=gnd}
T {strong, feet open at once on disable} 305 2460 0 0 0.18 0.18 {}
C {opin.sym} -300 -220 0 0 {name=p117 lab=enf2b}
C {iopin.sym} -300 -190 0 0 {name=p118 lab=pref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=SWREP l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 20 2670 0 1 {name=l290 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} -20 2640 0 0 {name=l291 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2610 0 1 {name=l292 sig_type=std_logic lab=feed_rep}
C {lab_pin.sym} 20 2640 0 1 {name=l293 sig_type=std_logic lab=vcc}
T {cuts the feed when off, under 5 mv at 0.65 ma} 45 2680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2640 0 0 {name=SWIF l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=26.72p ad=24.32p ps=150.68u pd=134.08u}
C {lab_pin.sym} 540 2670 0 1 {name=l298 sig_type=std_logic lab=ibif}
C {lab_pin.sym} 500 2640 0 0 {name=l299 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 2610 0 1 {name=l300 sig_type=std_logic lab=feed_if}
C {lab_pin.sym} 540 2640 0 1 {name=l301 sig_type=std_logic lab=vcc}
T {cuts the feed when off, under 5 mv at 0.5 ma} 565 2680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2640 0 0 {name=CPREF model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2610 0 0 {name=l310 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1300 2670 0 0 {name=l311 sig_type=std_logic lab=vcc}
T {holds pref as the switches close} 1345 2680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3110 0 1 {name=l312 sig_type=std_logic lab=sense1}
C {lab_pin.sym} -20 3080 0 0 {name=l313 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 3050 0 1 {name=l314 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3080 0 1 {name=l315 sig_type=std_logic lab=vcc}
T {an eighth of the reference} 45 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 260 3080 0 0 {name=RS1 w=0.5u l=30u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3050 0 0 {name=l316 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 260 3110 0 0 {name=l317 sig_type=std_logic lab=gnd}
T {about 1.2 v at full current, trips near 60%} 305 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3080 0 0 {name=NA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 3110 0 1 {name=l318 sig_type=std_logic lab=ready1b}
C {lab_pin.sym} 500 3080 0 0 {name=l319 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 3050 0 1 {name=l320 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 3080 0 1 {name=l321 sig_type=std_logic lab=vcc}
T {ready nand} 565 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3080 0 0 {name=NB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 3110 0 1 {name=l322 sig_type=std_logic lab=ready1b}
C {lab_pin.sym} 760 3080 0 0 {name=l323 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 800 3050 0 1 {name=l324 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 3080 0 1 {name=l325 sig_type=std_logic lab=vcc}
T {ready nand} 825 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3080 0 0 {name=NA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 3050 0 1 {name=l326 sig_type=std_logic lab=ready1b}
C {lab_pin.sym} 1020 3080 0 0 {name=l327 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 3110 0 1 {name=l328 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1060 3080 0 1 {name=l329 sig_type=std_logic lab=gnd}
T {ready nand} 1085 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3080 0 0 {name=NB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 3050 0 1 {name=l330 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1280 3080 0 0 {name=l331 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 1320 3110 0 1 {name=l332 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 3080 0 1 {name=l333 sig_type=std_logic lab=gnd}
T {ready nand} 1345 3120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=F1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 3330 0 1 {name=l334 sig_type=std_logic lab=open1}
C {lab_pin.sym} -20 3300 0 0 {name=l335 sig_type=std_logic lab=enf}
C {lab_pin.sym} 20 3270 0 1 {name=l336 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3300 0 1 {name=l337 sig_type=std_logic lab=vcc}
T {low trip, foot open} 45 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3300 0 0 {name=F1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 3270 0 1 {name=l338 sig_type=std_logic lab=open1}
C {lab_pin.sym} 240 3300 0 0 {name=l339 sig_type=std_logic lab=enf}
C {lab_pin.sym} 280 3330 0 1 {name=l340 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 3300 0 1 {name=l341 sig_type=std_logic lab=gnd}
T {low trip, foot open} 305 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3300 0 0 {name=K1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 3330 0 1 {name=l342 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 500 3300 0 0 {name=l343 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 3270 0 1 {name=l344 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 3300 0 1 {name=l345 sig_type=std_logic lab=vcc}
T {park when off and foot open} 565 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3300 0 0 {name=K1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 3330 0 1 {name=l346 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 760 3300 0 0 {name=l347 sig_type=std_logic lab=enf}
C {lab_pin.sym} 800 3270 0 1 {name=l348 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 800 3300 0 1 {name=l349 sig_type=std_logic lab=vcc}
T {park when off and foot open} 825 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3300 0 0 {name=K1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 3270 0 1 {name=l350 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 1020 3300 0 0 {name=l351 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 3330 0 1 {name=l352 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 3300 0 1 {name=l353 sig_type=std_logic lab=gnd}
T {park nor} 1085 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3300 0 0 {name=K1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 3270 0 1 {name=l354 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 1280 3300 0 0 {name=l355 sig_type=std_logic lab=enf}
C {lab_pin.sym} 1320 3330 0 1 {name=l356 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 3300 0 1 {name=l357 sig_type=std_logic lab=gnd}
T {park nor} 1345 3340 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3740 0 0 {name=MS2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 3770 0 1 {name=l358 sig_type=std_logic lab=sense2}
C {lab_pin.sym} -20 3740 0 0 {name=l359 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 3710 0 1 {name=l360 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 3740 0 1 {name=l361 sig_type=std_logic lab=vcc}
T {an eighth of the reference} 45 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 260 3740 0 0 {name=RS2 w=0.5u l=30u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3710 0 0 {name=l362 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 260 3770 0 0 {name=l363 sig_type=std_logic lab=gnd}
T {trips near 60%} 305 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3740 0 0 {name=NA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 3770 0 1 {name=l364 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 500 3740 0 0 {name=l365 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 3710 0 1 {name=l366 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 3740 0 1 {name=l367 sig_type=std_logic lab=vcc}
T {ready nand} 565 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3740 0 0 {name=NB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 3770 0 1 {name=l368 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 760 3740 0 0 {name=l369 sig_type=std_logic lab=ed2}
C {lab_pin.sym} 800 3710 0 1 {name=l370 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 800 3740 0 1 {name=l371 sig_type=std_logic lab=vcc}
T {ready nand} 825 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3740 0 0 {name=NC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 3770 0 1 {name=l372 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 1020 3740 0 0 {name=l373 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 1060 3710 0 1 {name=l374 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1060 3740 0 1 {name=l375 sig_type=std_logic lab=vcc}
T {ready nand} 1085 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3740 0 0 {name=NA2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1320 3710 0 1 {name=l376 sig_type=std_logic lab=ready2b}
C {lab_pin.sym} 1280 3740 0 0 {name=l377 sig_type=std_logic lab=ed2}
C {lab_pin.sym} 1320 3770 0 1 {name=l378 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1320 3740 0 1 {name=l379 sig_type=std_logic lab=gnd}
T {ready nand} 1345 3780 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=NB2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 3930 0 1 {name=l380 sig_type=std_logic lab=stack3}
C {lab_pin.sym} -20 3960 0 0 {name=l381 sig_type=std_logic lab=sense2}
C {lab_pin.sym} 20 3990 0 1 {name=l382 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 20 3960 0 1 {name=l383 sig_type=std_logic lab=gnd}
T {ready nand} 45 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3960 0 0 {name=NC2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 280 3930 0 1 {name=l384 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 240 3960 0 0 {name=l385 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 3990 0 1 {name=l386 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 3960 0 1 {name=l387 sig_type=std_logic lab=gnd}
T {ready nand, opens the feet at once} 305 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3960 0 0 {name=F2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 3990 0 1 {name=l388 sig_type=std_logic lab=enf2b}
C {lab_pin.sym} 500 3960 0 0 {name=l389 sig_type=std_logic lab=enf2}
C {lab_pin.sym} 540 3930 0 1 {name=l390 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 540 3960 0 1 {name=l391 sig_type=std_logic lab=vcc}
T {low trip, feet open} 565 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3960 0 0 {name=F2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 3930 0 1 {name=l392 sig_type=std_logic lab=enf2b}
C {lab_pin.sym} 760 3960 0 0 {name=l393 sig_type=std_logic lab=enf2}
C {lab_pin.sym} 800 3990 0 1 {name=l394 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 800 3960 0 1 {name=l395 sig_type=std_logic lab=gnd}
T {low trip, feet open} 825 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 3960 0 0 {name=CPARK model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3930 0 0 {name=l396 sig_type=std_logic lab=park}
C {lab_pin.sym} 1040 3990 0 0 {name=l397 sig_type=std_logic lab=gnd}
T {1.4 pf, park holds as nodes land on it} 1085 4000 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPRC l=0.26u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1580 -30 0 1 {name=l300 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 1540 0 0 0 {name=l301 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1580 30 0 1 {name=l302 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1580 0 0 1 {name=l303 sig_type=std_logic lab=vcc}
T {cascode, puts the reference drain at the ibif level} 1605 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MCIR l=0.26u w=104u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=20.96p ad=20.96p ps=117.24u pd=117.24u}
C {lab_pin.sym} 280 410 0 1 {name=l304 sig_type=std_logic lab=replica_drain}
C {lab_pin.sym} 240 440 0 0 {name=l305 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 280 470 0 1 {name=l306 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 280 440 0 1 {name=l307 sig_type=std_logic lab=vcc}
T {13 units of mprc, mpir drain level with mpref} 305 480 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MNF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 630 0 1 {name=l308 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 760 660 0 0 {name=l309 sig_type=std_logic lab=ibif}
C {lab_pin.sym} 800 690 0 1 {name=l310 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 800 660 0 1 {name=l311 sig_type=std_logic lab=gnd}
T {ibif less about one vsg of mprc} 825 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 630 0 1 {name=l312 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1020 660 0 0 {name=l313 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1060 690 0 1 {name=l314 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1060 660 0 1 {name=l315 sig_type=std_logic lab=gnd}
T {25 ua from iref to bias mnf} 1085 700 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1070 0 1 {name=l316 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1100 0 0 {name=l317 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 1130 0 1 {name=l318 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 1100 0 1 {name=l319 sig_type=std_logic lab=vcc}
T {one unit, ptat current for mns and mnq} 45 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 1070 0 1 {name=l320 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 240 1100 0 0 {name=l321 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 280 1130 0 1 {name=l322 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 280 1100 0 1 {name=l323 sig_type=std_logic lab=gnd}
T {same l as mns and mnq} 305 1140 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1300 1320 0 0 {name=RQT w=1u l=1.7u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1290 0 0 {name=l324 sig_type=std_logic lab=rq_tap}
C {lab_pin.sym} 1300 1350 0 0 {name=l325 sig_type=std_logic lab=qb}
T {ptat part of the drop, trimmed for the pair's vbc} 1345 1360 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1070 0 1 {name=l402 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 500 1100 0 0 {name=l403 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 1130 0 1 {name=l404 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 540 1100 0 1 {name=l405 sig_type=std_logic lab=gnd}
T {sinks off while disabled} 565 1140 0 0 0.18 0.18 {}
