v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1500 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -1460 0 0 {name=p2 lab=gnd}
C {ipin.sym} -300 -1420 0 0 {name=p3 lab=lo}
C {ipin.sym} -300 -1380 0 0 {name=p4 lab=vbias}
C {ipin.sym} -300 -1340 0 0 {name=p5 lab=ifcm}
C {ipin.sym} -300 -1300 0 0 {name=p6 lab=sel[1]}
C {ipin.sym} -300 -1260 0 0 {name=p7 lab=sel[0]}
C {ipin.sym} -300 -1220 0 0 {name=p8 lab=ib}
C {ipin.sym} -300 -1180 0 0 {name=p9 lab=en}
C {opin.sym} -300 -1140 0 0 {name=p10 lab=test}
C {ipin.sym} -300 -1100 0 0 {name=p11 lab=park}
C {ipin.sym} -300 -1060 0 0 {name=p12 lab=enf}
C {ipin.sym} -300 -1020 0 0 {name=p13 lab=enfb}
T {as, ad, ps, pd from w and ng: 0.34u end, 0.38u shared diffusion} -360 -1000 0 0 0.2 0.2 {}
T {bias} -40 -1620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1500 0 0 {name=M1 l=0.25u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
N 20 -1550 20 -1530 {lab=ib}
C {lab_pin.sym} 20 -1550 0 1 {name=l1 sig_type=std_logic lab=ib}
N 20 -1470 20 -1450 {lab=gnd}
C {lab_pin.sym} 20 -1450 0 1 {name=l2 sig_type=std_logic lab=gnd}
N -40 -1500 -20 -1500 {lab=ib}
C {lab_pin.sym} -40 -1500 0 0 {name=l3 sig_type=std_logic lab=ib}
N 20 -1500 40 -1500 {lab=gnd}
C {lab_pin.sym} 40 -1500 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {two 25 uA fingers, takes ib} 60 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -1500 0 0 {name=M2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 260 -1550 260 -1530 {lab=pbias}
C {lab_pin.sym} 260 -1550 0 1 {name=l5 sig_type=std_logic lab=pbias}
N 260 -1470 260 -1450 {lab=gnd}
C {lab_pin.sym} 260 -1450 0 1 {name=l6 sig_type=std_logic lab=gnd}
N 200 -1500 220 -1500 {lab=ib}
C {lab_pin.sym} 200 -1500 0 0 {name=l7 sig_type=std_logic lab=ib}
N 260 -1500 280 -1500 {lab=gnd}
C {lab_pin.sym} 280 -1500 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {half finger, about 12 uA} 300 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1500 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 500 -1550 500 -1530 {lab=vcc}
C {lab_pin.sym} 500 -1550 0 1 {name=l9 sig_type=std_logic lab=vcc}
N 500 -1470 500 -1450 {lab=pbias}
C {lab_pin.sym} 500 -1450 0 1 {name=l10 sig_type=std_logic lab=pbias}
N 440 -1500 460 -1500 {lab=pbias}
C {lab_pin.sym} 440 -1500 0 0 {name=l11 sig_type=std_logic lab=pbias}
N 500 -1500 520 -1500 {lab=vcc}
C {lab_pin.sym} 520 -1500 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {unit, long for matching} 540 -1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1500 0 0 {name=M4 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u}
N 740 -1550 740 -1530 {lab=vcc}
C {lab_pin.sym} 740 -1550 0 1 {name=l13 sig_type=std_logic lab=vcc}
N 740 -1470 740 -1450 {lab=replica}
C {lab_pin.sym} 740 -1450 0 1 {name=l14 sig_type=std_logic lab=replica}
N 680 -1500 700 -1500 {lab=pbias}
C {lab_pin.sym} 680 -1500 0 0 {name=l15 sig_type=std_logic lab=pbias}
N 740 -1500 760 -1500 {lab=vcc}
C {lab_pin.sym} 760 -1500 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {four units, about 50 uA} 780 -1460 0 0 0.2 0.2 {}
T {detector and replica} -40 -1270 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -1150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -1200 20 -1180 {lab=det_out}
C {lab_pin.sym} 20 -1200 0 1 {name=l17 sig_type=std_logic lab=det_out}
N -40 -1150 -20 -1150 {lab=det_base}
C {lab_pin.sym} -40 -1150 0 0 {name=l18 sig_type=std_logic lab=det_base}
N 20 -1120 20 -1100 {lab=det_emitter}
C {lab_pin.sym} 20 -1100 0 1 {name=l19 sig_type=std_logic lab=det_emitter}
N 20 -1150 40 -1150 {lab=gnd}
C {lab_pin.sym} 40 -1150 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {smallest emitter, least lo load} 60 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 -1150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 260 -1200 260 -1180 {lab=replica}
C {lab_pin.sym} 260 -1200 0 1 {name=l21 sig_type=std_logic lab=replica}
N 200 -1150 220 -1150 {lab=replica}
C {lab_pin.sym} 200 -1150 0 0 {name=l22 sig_type=std_logic lab=replica}
N 260 -1120 260 -1100 {lab=replica_emitter}
C {lab_pin.sym} 260 -1100 0 1 {name=l23 sig_type=std_logic lab=replica_emitter}
N 260 -1150 280 -1150 {lab=gnd}
C {lab_pin.sym} 280 -1150 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {same size, mirrors q1} 300 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -1150 0 0 {name=C1 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
N 480 -1200 480 -1180 {lab=det_base}
C {lab_pin.sym} 480 -1200 0 1 {name=l25 sig_type=std_logic lab=det_base}
N 480 -1120 480 -1100 {lab=lo}
C {lab_pin.sym} 480 -1100 0 1 {name=l26 sig_type=std_logic lab=lo}
T {tap, 8.3 fF, 9.1 fF at wcs} 500 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -1150 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 640 -1200 640 -1180 {lab=replica}
C {lab_pin.sym} 640 -1200 0 1 {name=l27 sig_type=std_logic lab=replica}
N 640 -1120 640 -1100 {lab=det_base}
C {lab_pin.sym} 640 -1100 0 1 {name=l28 sig_type=std_logic lab=det_base}
T {5k, base settles in 0.1 ns} 660 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -1150 0 0 {name=R2 w=0.5e-6 l=5.566e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 800 -1200 800 -1180 {lab=det_emitter}
C {lab_pin.sym} 800 -1200 0 1 {name=l29 sig_type=std_logic lab=det_emitter}
N 800 -1120 800 -1100 {lab=dfoot}
C {lab_pin.sym} 800 -1100 0 1 {name=l30 sig_type=std_logic lab=dfoot}
T {unit 3k, 150 mV at 50 uA} 820 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 -1150 0 0 {name=R3 w=0.5e-6 l=5.566e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 960 -1200 960 -1180 {lab=replica_emitter}
C {lab_pin.sym} 960 -1200 0 1 {name=l31 sig_type=std_logic lab=replica_emitter}
N 960 -1120 960 -1100 {lab=dfoot}
C {lab_pin.sym} 960 -1100 0 1 {name=l32 sig_type=std_logic lab=dfoot}
T {unit 3k, matches r2} 980 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -1150 0 0 {name=R4 w=0.5e-6 l=5.566e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1120 -1200 1120 -1180 {lab=vcc}
C {lab_pin.sym} 1120 -1200 0 1 {name=l33 sig_type=std_logic lab=vcc}
N 1120 -1120 1120 -1100 {lab=load_tap}
C {lab_pin.sym} 1120 -1100 0 1 {name=l34 sig_type=std_logic lab=load_tap}
T {unit 3k, two set gain 2} 1140 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -1150 0 0 {name=R5 w=0.5e-6 l=5.566e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1280 -1200 1280 -1180 {lab=load_tap}
C {lab_pin.sym} 1280 -1200 0 1 {name=l35 sig_type=std_logic lab=load_tap}
N 1280 -1120 1280 -1100 {lab=det_out}
C {lab_pin.sym} 1280 -1100 0 1 {name=l36 sig_type=std_logic lab=det_out}
T {unit 3k, two set gain 2} 1300 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -1150 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
N 1440 -1200 1440 -1180 {lab=det_emitter}
C {lab_pin.sym} 1440 -1200 0 1 {name=l37 sig_type=std_logic lab=det_emitter}
N 1440 -1120 1440 -1100 {lab=gnd}
C {lab_pin.sym} 1440 -1100 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {75 fF, lo ground, 0.2 ns} 1460 -1105 0 0 0.2 0.2 {}
T {followers and mux} -40 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M5 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
N 20 -850 20 -830 {lab=det_drain}
C {lab_pin.sym} 20 -850 0 1 {name=l39 sig_type=std_logic lab=det_drain}
N 20 -770 20 -750 {lab=test}
C {lab_pin.sym} 20 -750 0 1 {name=l40 sig_type=std_logic lab=test}
N -40 -800 -20 -800 {lab=det_out}
C {lab_pin.sym} -40 -800 0 0 {name=l41 sig_type=std_logic lab=det_out}
N 20 -800 40 -800 {lab=gnd}
C {lab_pin.sym} 40 -800 0 1 {name=l42 sig_type=std_logic lab=gnd}
T {wide for gm into 2 pF} 60 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -800 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
N 260 -850 260 -830 {lab=vcc}
C {lab_pin.sym} 260 -850 0 1 {name=l43 sig_type=std_logic lab=vcc}
N 260 -770 260 -750 {lab=det_drain}
C {lab_pin.sym} 260 -750 0 1 {name=l44 sig_type=std_logic lab=det_drain}
N 200 -800 220 -800 {lab=show_det_b}
C {lab_pin.sym} 200 -800 0 0 {name=l45 sig_type=std_logic lab=show_det_b}
N 260 -800 280 -800 {lab=vcc}
C {lab_pin.sym} 280 -800 0 1 {name=l46 sig_type=std_logic lab=vcc}
T {drain switch, 60 mV drop} 300 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -800 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
N 500 -850 500 -830 {lab=test}
C {lab_pin.sym} 500 -850 0 1 {name=l47 sig_type=std_logic lab=test}
N 500 -770 500 -750 {lab=det_tail}
C {lab_pin.sym} 500 -750 0 1 {name=l48 sig_type=std_logic lab=det_tail}
N 440 -800 460 -800 {lab=show_det}
C {lab_pin.sym} 440 -800 0 0 {name=l49 sig_type=std_logic lab=show_det}
N 500 -800 520 -800 {lab=gnd}
C {lab_pin.sym} 520 -800 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {tail switch, 50 mV drop} 540 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -800 0 0 {name=M8 l=0.25u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.58p ad=2.28p ps=19.16u pd=16.56u}
N 740 -850 740 -830 {lab=det_tail}
C {lab_pin.sym} 740 -850 0 1 {name=l51 sig_type=std_logic lab=det_tail}
N 740 -770 740 -750 {lab=gnd}
C {lab_pin.sym} 740 -750 0 1 {name=l52 sig_type=std_logic lab=gnd}
N 680 -800 700 -800 {lab=ib}
C {lab_pin.sym} 680 -800 0 0 {name=l53 sig_type=std_logic lab=ib}
N 740 -800 760 -800 {lab=gnd}
C {lab_pin.sym} 760 -800 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {twelve units, 300 uA} 780 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 20 -650 20 -630 {lab=bias_drain}
C {lab_pin.sym} 20 -650 0 1 {name=l55 sig_type=std_logic lab=bias_drain}
N 20 -570 20 -550 {lab=test}
C {lab_pin.sym} 20 -550 0 1 {name=l56 sig_type=std_logic lab=test}
N -40 -600 -20 -600 {lab=vbias}
C {lab_pin.sym} -40 -600 0 0 {name=l57 sig_type=std_logic lab=vbias}
N 20 -600 40 -600 {lab=gnd}
C {lab_pin.sym} 40 -600 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {small, few fF on vbias} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 260 -650 260 -630 {lab=vcc}
C {lab_pin.sym} 260 -650 0 1 {name=l59 sig_type=std_logic lab=vcc}
N 260 -570 260 -550 {lab=bias_drain}
C {lab_pin.sym} 260 -550 0 1 {name=l60 sig_type=std_logic lab=bias_drain}
N 200 -600 220 -600 {lab=show_bias_b}
C {lab_pin.sym} 200 -600 0 0 {name=l61 sig_type=std_logic lab=show_bias_b}
N 260 -600 280 -600 {lab=vcc}
C {lab_pin.sym} 280 -600 0 1 {name=l62 sig_type=std_logic lab=vcc}
T {drain switch, 0.12 V drop} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 500 -650 500 -630 {lab=cm_drain}
C {lab_pin.sym} 500 -650 0 1 {name=l63 sig_type=std_logic lab=cm_drain}
N 500 -570 500 -550 {lab=test}
C {lab_pin.sym} 500 -550 0 1 {name=l64 sig_type=std_logic lab=test}
N 440 -600 460 -600 {lab=ifcm}
C {lab_pin.sym} 440 -600 0 0 {name=l65 sig_type=std_logic lab=ifcm}
N 500 -600 520 -600 {lab=gnd}
C {lab_pin.sym} 520 -600 0 1 {name=l66 sig_type=std_logic lab=gnd}
T {small, few fF on ifcm} 540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 740 -650 740 -630 {lab=vcc}
C {lab_pin.sym} 740 -650 0 1 {name=l67 sig_type=std_logic lab=vcc}
N 740 -570 740 -550 {lab=cm_drain}
C {lab_pin.sym} 740 -550 0 1 {name=l68 sig_type=std_logic lab=cm_drain}
N 680 -600 700 -600 {lab=show_cm_b}
C {lab_pin.sym} 680 -600 0 0 {name=l69 sig_type=std_logic lab=show_cm_b}
N 740 -600 760 -600 {lab=vcc}
C {lab_pin.sym} 760 -600 0 1 {name=l70 sig_type=std_logic lab=vcc}
T {drain switch, 0.12 V drop} 780 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 980 -650 980 -630 {lab=test}
C {lab_pin.sym} 980 -650 0 1 {name=l71 sig_type=std_logic lab=test}
N 980 -570 980 -550 {lab=line_tail}
C {lab_pin.sym} 980 -550 0 1 {name=l72 sig_type=std_logic lab=line_tail}
N 920 -600 940 -600 {lab=show_bias}
C {lab_pin.sym} 920 -600 0 0 {name=l73 sig_type=std_logic lab=show_bias}
N 980 -600 1000 -600 {lab=gnd}
C {lab_pin.sym} 1000 -600 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {tail switch, 25 mV drop} 1020 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1220 -650 1220 -630 {lab=test}
C {lab_pin.sym} 1220 -650 0 1 {name=l75 sig_type=std_logic lab=test}
N 1220 -570 1220 -550 {lab=line_tail}
C {lab_pin.sym} 1220 -550 0 1 {name=l76 sig_type=std_logic lab=line_tail}
N 1160 -600 1180 -600 {lab=show_cm}
C {lab_pin.sym} 1160 -600 0 0 {name=l77 sig_type=std_logic lab=show_cm}
N 1220 -600 1240 -600 {lab=gnd}
C {lab_pin.sym} 1240 -600 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {tail switch, 25 mV drop} 1260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -600 0 0 {name=M15 l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u}
N 1460 -650 1460 -630 {lab=line_tail}
C {lab_pin.sym} 1460 -650 0 1 {name=l79 sig_type=std_logic lab=line_tail}
N 1460 -570 1460 -550 {lab=gnd}
C {lab_pin.sym} 1460 -550 0 1 {name=l80 sig_type=std_logic lab=gnd}
N 1400 -600 1420 -600 {lab=ib}
C {lab_pin.sym} 1400 -600 0 0 {name=l81 sig_type=std_logic lab=ib}
N 1460 -600 1480 -600 {lab=gnd}
C {lab_pin.sym} 1480 -600 0 1 {name=l82 sig_type=std_logic lab=gnd}
T {four units, 100 uA} 1500 -560 0 0 0.2 0.2 {}
T {disable} -40 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 20 -450 20 -430 {lab=ib}
C {lab_pin.sym} 20 -450 0 1 {name=l83 sig_type=std_logic lab=ib}
N 20 -370 20 -350 {lab=gnd}
C {lab_pin.sym} 20 -350 0 1 {name=l84 sig_type=std_logic lab=gnd}
N -40 -400 -20 -400 {lab=en_b}
C {lab_pin.sym} -40 -400 0 0 {name=l85 sig_type=std_logic lab=en_b}
N 20 -400 40 -400 {lab=gnd}
C {lab_pin.sym} 40 -400 0 1 {name=l86 sig_type=std_logic lab=gnd}
T {sinks ib, under 20 mV} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 260 -450 260 -430 {lab=vcc}
C {lab_pin.sym} 260 -450 0 1 {name=l87 sig_type=std_logic lab=vcc}
N 260 -370 260 -350 {lab=pbias}
C {lab_pin.sym} 260 -350 0 1 {name=l88 sig_type=std_logic lab=pbias}
N 200 -400 220 -400 {lab=en_k}
C {lab_pin.sym} 200 -400 0 0 {name=l89 sig_type=std_logic lab=en_k}
N 260 -400 280 -400 {lab=vcc}
C {lab_pin.sym} 280 -400 0 1 {name=l90 sig_type=std_logic lab=vcc}
T {pulls pmos bias up} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -400 0 0 {name=M18 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 500 -450 500 -430 {lab=det_base}
C {lab_pin.sym} 500 -450 0 1 {name=l91 sig_type=std_logic lab=det_base}
N 500 -370 500 -350 {lab=det_emitter}
C {lab_pin.sym} 500 -350 0 1 {name=l92 sig_type=std_logic lab=det_emitter}
N 440 -400 460 -400 {lab=en_b}
C {lab_pin.sym} 440 -400 0 0 {name=l93 sig_type=std_logic lab=en_b}
N 500 -400 520 -400 {lab=gnd}
C {lab_pin.sym} 520 -400 0 1 {name=l94 sig_type=std_logic lab=gnd}
T {minimum, rf node} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 740 -450 740 -430 {lab=replica}
C {lab_pin.sym} 740 -450 0 1 {name=l95 sig_type=std_logic lab=replica}
N 740 -370 740 -350 {lab=replica_emitter}
C {lab_pin.sym} 740 -350 0 1 {name=l96 sig_type=std_logic lab=replica_emitter}
N 680 -400 700 -400 {lab=en_b}
C {lab_pin.sym} 680 -400 0 0 {name=l97 sig_type=std_logic lab=en_b}
N 740 -400 760 -400 {lab=gnd}
C {lab_pin.sym} 760 -400 0 1 {name=l98 sig_type=std_logic lab=gnd}
T {small, dc node} 780 -360 0 0 0.2 0.2 {}
T {select decode} -40 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 20 -250 20 -230 {lab=vcc}
C {lab_pin.sym} 20 -250 0 1 {name=l99 sig_type=std_logic lab=vcc}
N 20 -170 20 -150 {lab=en_stack}
C {lab_pin.sym} 20 -150 0 1 {name=l100 sig_type=std_logic lab=en_stack}
N -40 -200 -20 -200 {lab=en}
C {lab_pin.sym} -40 -200 0 0 {name=l101 sig_type=std_logic lab=en}
N 20 -200 40 -200 {lab=vcc}
C {lab_pin.sym} 40 -200 0 1 {name=l102 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 260 -250 260 -230 {lab=en_b}
C {lab_pin.sym} 260 -250 0 1 {name=l103 sig_type=std_logic lab=en_b}
N 260 -170 260 -150 {lab=gnd}
C {lab_pin.sym} 260 -150 0 1 {name=l104 sig_type=std_logic lab=gnd}
N 200 -200 220 -200 {lab=en}
C {lab_pin.sym} 200 -200 0 0 {name=l105 sig_type=std_logic lab=en}
N 260 -200 280 -200 {lab=gnd}
C {lab_pin.sym} 280 -200 0 1 {name=l106 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 300 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 500 -250 500 -230 {lab=vcc}
C {lab_pin.sym} 500 -250 0 1 {name=l107 sig_type=std_logic lab=vcc}
N 500 -170 500 -150 {lab=sel0_b}
C {lab_pin.sym} 500 -150 0 1 {name=l108 sig_type=std_logic lab=sel0_b}
N 440 -200 460 -200 {lab=sel[0]}
C {lab_pin.sym} 440 -200 0 0 {name=l109 sig_type=std_logic lab=sel[0]}
N 500 -200 520 -200 {lab=vcc}
C {lab_pin.sym} 520 -200 0 1 {name=l110 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 740 -250 740 -230 {lab=sel0_b}
C {lab_pin.sym} 740 -250 0 1 {name=l111 sig_type=std_logic lab=sel0_b}
N 740 -170 740 -150 {lab=gnd}
C {lab_pin.sym} 740 -150 0 1 {name=l112 sig_type=std_logic lab=gnd}
N 680 -200 700 -200 {lab=sel[0]}
C {lab_pin.sym} 680 -200 0 0 {name=l113 sig_type=std_logic lab=sel[0]}
N 740 -200 760 -200 {lab=gnd}
C {lab_pin.sym} 760 -200 0 1 {name=l114 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 980 -250 980 -230 {lab=vcc}
C {lab_pin.sym} 980 -250 0 1 {name=l115 sig_type=std_logic lab=vcc}
N 980 -170 980 -150 {lab=sel1_b}
C {lab_pin.sym} 980 -150 0 1 {name=l116 sig_type=std_logic lab=sel1_b}
N 920 -200 940 -200 {lab=sel[1]}
C {lab_pin.sym} 920 -200 0 0 {name=l117 sig_type=std_logic lab=sel[1]}
N 980 -200 1000 -200 {lab=vcc}
C {lab_pin.sym} 1000 -200 0 1 {name=l118 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 1020 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1220 -250 1220 -230 {lab=sel1_b}
C {lab_pin.sym} 1220 -250 0 1 {name=l119 sig_type=std_logic lab=sel1_b}
N 1220 -170 1220 -150 {lab=gnd}
C {lab_pin.sym} 1220 -150 0 1 {name=l120 sig_type=std_logic lab=gnd}
N 1160 -200 1180 -200 {lab=sel[1]}
C {lab_pin.sym} 1160 -200 0 0 {name=l121 sig_type=std_logic lab=sel[1]}
N 1220 -200 1240 -200 {lab=gnd}
C {lab_pin.sym} 1240 -200 0 1 {name=l122 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 1260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1460 -250 1460 -230 {lab=vcc}
C {lab_pin.sym} 1460 -250 0 1 {name=l123 sig_type=std_logic lab=vcc}
N 1460 -170 1460 -150 {lab=show_det}
C {lab_pin.sym} 1460 -150 0 1 {name=l124 sig_type=std_logic lab=show_det}
N 1400 -200 1420 -200 {lab=show_det_b}
C {lab_pin.sym} 1400 -200 0 0 {name=l125 sig_type=std_logic lab=show_det_b}
N 1460 -200 1480 -200 {lab=vcc}
C {lab_pin.sym} 1480 -200 0 1 {name=l126 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 1500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1700 -250 1700 -230 {lab=show_det}
C {lab_pin.sym} 1700 -250 0 1 {name=l127 sig_type=std_logic lab=show_det}
N 1700 -170 1700 -150 {lab=gnd}
C {lab_pin.sym} 1700 -150 0 1 {name=l128 sig_type=std_logic lab=gnd}
N 1640 -200 1660 -200 {lab=show_det_b}
C {lab_pin.sym} 1640 -200 0 0 {name=l129 sig_type=std_logic lab=show_det_b}
N 1700 -200 1720 -200 {lab=gnd}
C {lab_pin.sym} 1720 -200 0 1 {name=l130 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 1740 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1940 -250 1940 -230 {lab=vcc}
C {lab_pin.sym} 1940 -250 0 1 {name=l131 sig_type=std_logic lab=vcc}
N 1940 -170 1940 -150 {lab=show_bias}
C {lab_pin.sym} 1940 -150 0 1 {name=l132 sig_type=std_logic lab=show_bias}
N 1880 -200 1900 -200 {lab=show_bias_b}
C {lab_pin.sym} 1880 -200 0 0 {name=l133 sig_type=std_logic lab=show_bias_b}
N 1940 -200 1960 -200 {lab=vcc}
C {lab_pin.sym} 1960 -200 0 1 {name=l134 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 1980 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -200 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2180 -250 2180 -230 {lab=show_bias}
C {lab_pin.sym} 2180 -250 0 1 {name=l135 sig_type=std_logic lab=show_bias}
N 2180 -170 2180 -150 {lab=gnd}
C {lab_pin.sym} 2180 -150 0 1 {name=l136 sig_type=std_logic lab=gnd}
N 2120 -200 2140 -200 {lab=show_bias_b}
C {lab_pin.sym} 2120 -200 0 0 {name=l137 sig_type=std_logic lab=show_bias_b}
N 2180 -200 2200 -200 {lab=gnd}
C {lab_pin.sym} 2200 -200 0 1 {name=l138 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 2220 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 2420 -250 2420 -230 {lab=vcc}
C {lab_pin.sym} 2420 -250 0 1 {name=l139 sig_type=std_logic lab=vcc}
N 2420 -170 2420 -150 {lab=show_cm}
C {lab_pin.sym} 2420 -150 0 1 {name=l140 sig_type=std_logic lab=show_cm}
N 2360 -200 2380 -200 {lab=show_cm_b}
C {lab_pin.sym} 2360 -200 0 0 {name=l141 sig_type=std_logic lab=show_cm_b}
N 2420 -200 2440 -200 {lab=vcc}
C {lab_pin.sym} 2440 -200 0 1 {name=l142 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 2460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -200 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2660 -250 2660 -230 {lab=show_cm}
C {lab_pin.sym} 2660 -250 0 1 {name=l143 sig_type=std_logic lab=show_cm}
N 2660 -170 2660 -150 {lab=gnd}
C {lab_pin.sym} 2660 -150 0 1 {name=l144 sig_type=std_logic lab=gnd}
N 2600 -200 2620 -200 {lab=show_cm_b}
C {lab_pin.sym} 2600 -200 0 0 {name=l145 sig_type=std_logic lab=show_cm_b}
N 2660 -200 2680 -200 {lab=gnd}
C {lab_pin.sym} 2680 -200 0 1 {name=l146 sig_type=std_logic lab=gnd}
T {small logic, speed uncritical} 2700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 20 0 20 20 {lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l147 sig_type=std_logic lab=vcc}
N 20 80 20 100 {lab=show_det_b}
C {lab_pin.sym} 20 100 0 1 {name=l148 sig_type=std_logic lab=show_det_b}
N -40 50 -20 50 {lab=en}
C {lab_pin.sym} -40 50 0 0 {name=l149 sig_type=std_logic lab=en}
N 20 50 40 50 {lab=vcc}
C {lab_pin.sym} 40 50 0 1 {name=l150 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 50 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 260 0 260 20 {lab=vcc}
C {lab_pin.sym} 260 0 0 1 {name=l151 sig_type=std_logic lab=vcc}
N 260 80 260 100 {lab=show_det_b}
C {lab_pin.sym} 260 100 0 1 {name=l152 sig_type=std_logic lab=show_det_b}
N 200 50 220 50 {lab=sel1_b}
C {lab_pin.sym} 200 50 0 0 {name=l153 sig_type=std_logic lab=sel1_b}
N 260 50 280 50 {lab=vcc}
C {lab_pin.sym} 280 50 0 1 {name=l154 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 50 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 500 0 500 20 {lab=vcc}
C {lab_pin.sym} 500 0 0 1 {name=l155 sig_type=std_logic lab=vcc}
N 500 80 500 100 {lab=show_det_b}
C {lab_pin.sym} 500 100 0 1 {name=l156 sig_type=std_logic lab=show_det_b}
N 440 50 460 50 {lab=sel[0]}
C {lab_pin.sym} 440 50 0 0 {name=l157 sig_type=std_logic lab=sel[0]}
N 500 50 520 50 {lab=vcc}
C {lab_pin.sym} 520 50 0 1 {name=l158 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 740 0 740 20 {lab=show_det_b}
C {lab_pin.sym} 740 0 0 1 {name=l159 sig_type=std_logic lab=show_det_b}
N 740 80 740 100 {lab=show_det_b_1}
C {lab_pin.sym} 740 100 0 1 {name=l160 sig_type=std_logic lab=show_det_b_1}
N 680 50 700 50 {lab=en}
C {lab_pin.sym} 680 50 0 0 {name=l161 sig_type=std_logic lab=en}
N 740 50 760 50 {lab=gnd}
C {lab_pin.sym} 760 50 0 1 {name=l162 sig_type=std_logic lab=gnd}
T {doubled, three in series} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 50 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 980 0 980 20 {lab=show_det_b_1}
C {lab_pin.sym} 980 0 0 1 {name=l163 sig_type=std_logic lab=show_det_b_1}
N 980 80 980 100 {lab=show_det_b_2}
C {lab_pin.sym} 980 100 0 1 {name=l164 sig_type=std_logic lab=show_det_b_2}
N 920 50 940 50 {lab=sel1_b}
C {lab_pin.sym} 920 50 0 0 {name=l165 sig_type=std_logic lab=sel1_b}
N 980 50 1000 50 {lab=gnd}
C {lab_pin.sym} 1000 50 0 1 {name=l166 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1020 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1220 0 1220 20 {lab=show_det_b_2}
C {lab_pin.sym} 1220 0 0 1 {name=l167 sig_type=std_logic lab=show_det_b_2}
N 1220 80 1220 100 {lab=gnd}
C {lab_pin.sym} 1220 100 0 1 {name=l168 sig_type=std_logic lab=gnd}
N 1160 50 1180 50 {lab=sel[0]}
C {lab_pin.sym} 1160 50 0 0 {name=l169 sig_type=std_logic lab=sel[0]}
N 1220 50 1240 50 {lab=gnd}
C {lab_pin.sym} 1240 50 0 1 {name=l170 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 20 200 20 220 {lab=vcc}
C {lab_pin.sym} 20 200 0 1 {name=l171 sig_type=std_logic lab=vcc}
N 20 280 20 300 {lab=show_bias_b}
C {lab_pin.sym} 20 300 0 1 {name=l172 sig_type=std_logic lab=show_bias_b}
N -40 250 -20 250 {lab=en}
C {lab_pin.sym} -40 250 0 0 {name=l173 sig_type=std_logic lab=en}
N 20 250 40 250 {lab=vcc}
C {lab_pin.sym} 40 250 0 1 {name=l174 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 250 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 260 200 260 220 {lab=vcc}
C {lab_pin.sym} 260 200 0 1 {name=l175 sig_type=std_logic lab=vcc}
N 260 280 260 300 {lab=show_bias_b}
C {lab_pin.sym} 260 300 0 1 {name=l176 sig_type=std_logic lab=show_bias_b}
N 200 250 220 250 {lab=sel[1]}
C {lab_pin.sym} 200 250 0 0 {name=l177 sig_type=std_logic lab=sel[1]}
N 260 250 280 250 {lab=vcc}
C {lab_pin.sym} 280 250 0 1 {name=l178 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 250 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 500 200 500 220 {lab=vcc}
C {lab_pin.sym} 500 200 0 1 {name=l179 sig_type=std_logic lab=vcc}
N 500 280 500 300 {lab=show_bias_b}
C {lab_pin.sym} 500 300 0 1 {name=l180 sig_type=std_logic lab=show_bias_b}
N 440 250 460 250 {lab=sel0_b}
C {lab_pin.sym} 440 250 0 0 {name=l181 sig_type=std_logic lab=sel0_b}
N 500 250 520 250 {lab=vcc}
C {lab_pin.sym} 520 250 0 1 {name=l182 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 250 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 740 200 740 220 {lab=show_bias_b}
C {lab_pin.sym} 740 200 0 1 {name=l183 sig_type=std_logic lab=show_bias_b}
N 740 280 740 300 {lab=show_bias_b_1}
C {lab_pin.sym} 740 300 0 1 {name=l184 sig_type=std_logic lab=show_bias_b_1}
N 680 250 700 250 {lab=en}
C {lab_pin.sym} 680 250 0 0 {name=l185 sig_type=std_logic lab=en}
N 740 250 760 250 {lab=gnd}
C {lab_pin.sym} 760 250 0 1 {name=l186 sig_type=std_logic lab=gnd}
T {doubled, three in series} 780 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 250 0 0 {name=M42 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 980 200 980 220 {lab=show_bias_b_1}
C {lab_pin.sym} 980 200 0 1 {name=l187 sig_type=std_logic lab=show_bias_b_1}
N 980 280 980 300 {lab=show_bias_b_2}
C {lab_pin.sym} 980 300 0 1 {name=l188 sig_type=std_logic lab=show_bias_b_2}
N 920 250 940 250 {lab=sel[1]}
C {lab_pin.sym} 920 250 0 0 {name=l189 sig_type=std_logic lab=sel[1]}
N 980 250 1000 250 {lab=gnd}
C {lab_pin.sym} 1000 250 0 1 {name=l190 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1020 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1220 200 1220 220 {lab=show_bias_b_2}
C {lab_pin.sym} 1220 200 0 1 {name=l191 sig_type=std_logic lab=show_bias_b_2}
N 1220 280 1220 300 {lab=gnd}
C {lab_pin.sym} 1220 300 0 1 {name=l192 sig_type=std_logic lab=gnd}
N 1160 250 1180 250 {lab=sel0_b}
C {lab_pin.sym} 1160 250 0 0 {name=l193 sig_type=std_logic lab=sel0_b}
N 1220 250 1240 250 {lab=gnd}
C {lab_pin.sym} 1240 250 0 1 {name=l194 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 20 400 20 420 {lab=vcc}
C {lab_pin.sym} 20 400 0 1 {name=l195 sig_type=std_logic lab=vcc}
N 20 480 20 500 {lab=show_cm_b}
C {lab_pin.sym} 20 500 0 1 {name=l196 sig_type=std_logic lab=show_cm_b}
N -40 450 -20 450 {lab=en}
C {lab_pin.sym} -40 450 0 0 {name=l197 sig_type=std_logic lab=en}
N 20 450 40 450 {lab=vcc}
C {lab_pin.sym} 40 450 0 1 {name=l198 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 450 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 260 400 260 420 {lab=vcc}
C {lab_pin.sym} 260 400 0 1 {name=l199 sig_type=std_logic lab=vcc}
N 260 480 260 500 {lab=show_cm_b}
C {lab_pin.sym} 260 500 0 1 {name=l200 sig_type=std_logic lab=show_cm_b}
N 200 450 220 450 {lab=sel[1]}
C {lab_pin.sym} 200 450 0 0 {name=l201 sig_type=std_logic lab=sel[1]}
N 260 450 280 450 {lab=vcc}
C {lab_pin.sym} 280 450 0 1 {name=l202 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 450 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 500 400 500 420 {lab=vcc}
C {lab_pin.sym} 500 400 0 1 {name=l203 sig_type=std_logic lab=vcc}
N 500 480 500 500 {lab=show_cm_b}
C {lab_pin.sym} 500 500 0 1 {name=l204 sig_type=std_logic lab=show_cm_b}
N 440 450 460 450 {lab=sel[0]}
C {lab_pin.sym} 440 450 0 0 {name=l205 sig_type=std_logic lab=sel[0]}
N 500 450 520 450 {lab=vcc}
C {lab_pin.sym} 520 450 0 1 {name=l206 sig_type=std_logic lab=vcc}
T {small logic, speed uncritical} 540 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 450 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 740 400 740 420 {lab=show_cm_b}
C {lab_pin.sym} 740 400 0 1 {name=l207 sig_type=std_logic lab=show_cm_b}
N 740 480 740 500 {lab=show_cm_b_1}
C {lab_pin.sym} 740 500 0 1 {name=l208 sig_type=std_logic lab=show_cm_b_1}
N 680 450 700 450 {lab=en}
C {lab_pin.sym} 680 450 0 0 {name=l209 sig_type=std_logic lab=en}
N 740 450 760 450 {lab=gnd}
C {lab_pin.sym} 760 450 0 1 {name=l210 sig_type=std_logic lab=gnd}
T {doubled, three in series} 780 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 450 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 980 400 980 420 {lab=show_cm_b_1}
C {lab_pin.sym} 980 400 0 1 {name=l211 sig_type=std_logic lab=show_cm_b_1}
N 980 480 980 500 {lab=show_cm_b_2}
C {lab_pin.sym} 980 500 0 1 {name=l212 sig_type=std_logic lab=show_cm_b_2}
N 920 450 940 450 {lab=sel[1]}
C {lab_pin.sym} 920 450 0 0 {name=l213 sig_type=std_logic lab=sel[1]}
N 980 450 1000 450 {lab=gnd}
C {lab_pin.sym} 1000 450 0 1 {name=l214 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1020 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1220 400 1220 420 {lab=show_cm_b_2}
C {lab_pin.sym} 1220 400 0 1 {name=l215 sig_type=std_logic lab=show_cm_b_2}
N 1220 480 1220 500 {lab=gnd}
C {lab_pin.sym} 1220 500 0 1 {name=l216 sig_type=std_logic lab=gnd}
N 1160 450 1180 450 {lab=sel[0]}
C {lab_pin.sym} 1160 450 0 0 {name=l217 sig_type=std_logic lab=sel[0]}
N 1220 450 1240 450 {lab=gnd}
C {lab_pin.sym} 1240 450 0 1 {name=l218 sig_type=std_logic lab=gnd}
T {doubled, three in series} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -1150 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
N 1700 -1200 1700 -1180 {lab=det_base}
C {lab_pin.sym} 1700 -1200 0 1 {name=l219 sig_type=std_logic lab=det_base}
N 1700 -1120 1700 -1100 {lab=gnd}
C {lab_pin.sym} 1700 -1100 0 1 {name=l220 sig_type=std_logic lab=gnd}
T {wire estimate} 1720 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1860 -1150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
N 1860 -1200 1860 -1180 {lab=det_out}
C {lab_pin.sym} 1860 -1200 0 1 {name=l221 sig_type=std_logic lab=det_out}
N 1860 -1120 1860 -1100 {lab=gnd}
C {lab_pin.sym} 1860 -1100 0 1 {name=l222 sig_type=std_logic lab=gnd}
T {wire estimate} 1880 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2020 -1150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 2020 -1200 2020 -1180 {lab=test}
C {lab_pin.sym} 2020 -1200 0 1 {name=l223 sig_type=std_logic lab=test}
N 2020 -1120 2020 -1100 {lab=gnd}
C {lab_pin.sym} 2020 -1100 0 1 {name=l224 sig_type=std_logic lab=gnd}
T {wire estimate} 2040 -1105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MFD l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 20 670 0 1 {name=l225 sig_type=std_logic lab=dfoot}
C {lab_pin.sym} -20 700 0 0 {name=l226 sig_type=std_logic lab=enf}
C {lab_pin.sym} 20 730 0 1 {name=l227 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 700 0 1 {name=l228 sig_type=std_logic lab=gnd}
T {detector foot, on after the bias} 45 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 670 0 1 {name=l229 sig_type=std_logic lab=dfoot}
C {lab_pin.sym} 240 700 0 0 {name=l230 sig_type=std_logic lab=enfb}
C {lab_pin.sym} 280 730 0 1 {name=l231 sig_type=std_logic lab=park}
C {lab_pin.sym} 280 700 0 1 {name=l232 sig_type=std_logic lab=gnd}
T {parks the detector emitters} 305 740 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -200 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 2900 -250 2900 -230 {lab=en_stack}
C {lab_pin.sym} 2900 -250 0 1 {name=l233 sig_type=std_logic lab=en_stack}
N 2900 -170 2900 -150 {lab=en_b}
C {lab_pin.sym} 2900 -150 0 1 {name=l234 sig_type=std_logic lab=en_b}
N 2840 -200 2860 -200 {lab=enf}
C {lab_pin.sym} 2840 -200 0 0 {name=l235 sig_type=std_logic lab=enf}
N 2900 -200 2920 -200 {lab=vcc}
C {lab_pin.sym} 2920 -200 0 1 {name=l236 sig_type=std_logic lab=vcc}
T {parks only once the foot is open} 2940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -200 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3140 -250 3140 -230 {lab=en_b}
C {lab_pin.sym} 3140 -250 0 1 {name=l237 sig_type=std_logic lab=en_b}
N 3140 -170 3140 -150 {lab=gnd}
C {lab_pin.sym} 3140 -150 0 1 {name=l238 sig_type=std_logic lab=gnd}
N 3080 -200 3100 -200 {lab=enf}
C {lab_pin.sym} 3080 -200 0 0 {name=l239 sig_type=std_logic lab=enf}
N 3140 -200 3160 -200 {lab=gnd}
C {lab_pin.sym} 3160 -200 0 1 {name=l240 sig_type=std_logic lab=gnd}
T {parks only once the foot is open} 3180 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -200 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 3380 -250 3380 -230 {lab=vcc}
C {lab_pin.sym} 3380 -250 0 1 {name=l241 sig_type=std_logic lab=vcc}
N 3380 -170 3380 -150 {lab=en_k}
C {lab_pin.sym} 3380 -150 0 1 {name=l242 sig_type=std_logic lab=en_k}
N 3320 -200 3340 -200 {lab=en_b}
C {lab_pin.sym} 3320 -200 0 0 {name=l243 sig_type=std_logic lab=en_b}
N 3380 -200 3400 -200 {lab=vcc}
C {lab_pin.sym} 3400 -200 0 1 {name=l244 sig_type=std_logic lab=vcc}
T {bias held until parked} 3420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3620 -250 3620 -230 {lab=en_k}
C {lab_pin.sym} 3620 -250 0 1 {name=l245 sig_type=std_logic lab=en_k}
N 3620 -170 3620 -150 {lab=gnd}
C {lab_pin.sym} 3620 -150 0 1 {name=l246 sig_type=std_logic lab=gnd}
N 3560 -200 3580 -200 {lab=en_b}
C {lab_pin.sym} 3560 -200 0 0 {name=l247 sig_type=std_logic lab=en_b}
N 3620 -200 3640 -200 {lab=gnd}
C {lab_pin.sym} 3640 -200 0 1 {name=l248 sig_type=std_logic lab=gnd}
T {bias held until parked} 3660 -160 0 0 0.2 0.2 {}
