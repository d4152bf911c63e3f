v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {junction areas and perimeters from w and ng with 0.34 um end and 0.38 um shared diffusion} -300 -1240 0 0 0.25 0.25 {}
C {iopin.sym} -300 -1150 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 -1120 0 0 {name=p2 lab=gnd}
C {iopin.sym} -300 -1000 0 0 {name=p6 lab=gate}
C {iopin.sym} -300 -970 0 0 {name=p7 lab=gate2}
N 0 -1000 7000 -1000 {lab=vcc}
C {lab_pin.sym} 0 -1000 0 0 {name=l1 sig_type=std_logic lab=vcc}
N 0 0 7000 0 {lab=gnd}
C {lab_pin.sym} 0 0 0 0 {name=l2 sig_type=std_logic lab=gnd}
T {core} 120 -1120 0 0 0.3 0.3 {}
N 200 -1000 200 -960 {lab=vcc}
C {sg13g2_pr/rppd.sym} 200 -930 0 0 {name=RMP1 w=3.2u l=92u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {rmp2/4} 340 -938 0 0 0.18 0.18 {}
N 200 -900 200 -870 {lab=pmp1}
C {lab_pin.sym} 200 -885 0 1 {name=l3 sig_type=std_logic lab=pmp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -840 0 0 {name=MP1 l=5.6u w=22.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.936p ad=4.256p ps=35.72u pd=23.92u}
C {lab_pin.sym} 160 -840 0 0 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 -840 0 1 {name=l5 sig_type=std_logic lab=vcc}
T {four units, so i1 = 4 i2} 340 -848 0 0 0.18 0.18 {}
N 200 -810 200 -760 {lab=g}
C {lab_pin.sym} 200 -785 0 1 {name=l6 sig_type=std_logic lab=g}
N 200 -760 200 -730 {lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -700 0 0 {name=MC1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=6.08p ps=43.64u pd=35.04u}
C {lab_pin.sym} 160 -700 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 200 -700 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {diode, sets g for mc2} 340 -708 0 0 0.18 0.18 {}
N 200 -670 200 -590 {lab=n1}
C {lab_pin.sym} 200 -630 0 1 {name=l9 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=R1 w=2u l=32u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {r2/4 lifts n1 by v(s2), so m1 and m2 see the same Vds} 340 -568 0 0 0.18 0.18 {}
N 200 -530 200 -450 {lab=gate}
C {lab_pin.sym} 200 -490 0 1 {name=l10 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -420 0 0 {name=M1 l=1.8u w=180u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=37.2p ad=34.2p ps=207.44u pd=186.84u}
C {lab_pin.sym} 160 -420 0 0 {name=l11 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 -420 0 1 {name=l12 sig_type=std_logic lab=gnd}
T {0.2 uA per square, weak inversion, 324 um2 for its share of the mismatch} 340 -428 0 0 0.18 0.18 {}
N 200 -390 200 0 {lab=gnd}
T {20 uA} 215 -60 0 0 0.25 0.25 {}
N 1000 -1000 1000 -960 {lab=vcc}
C {sg13g2_pr/rppd.sym} 1000 -930 0 0 {name=RMP2 w=2.4u l=276u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {150 mV at 5 uA, wide so its own mismatch stays near 0.04%} 1140 -938 0 0 0.18 0.18 {}
N 1000 -900 1000 -870 {lab=pmp2}
C {lab_pin.sym} 1000 -885 0 1 {name=l13 sig_type=std_logic lab=pmp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -840 0 0 {name=MP2 l=5.6u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.904p ad=1.904p ps=11.88u pd=11.88u}
C {lab_pin.sym} 960 -840 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1000 -840 0 1 {name=l15 sig_type=std_logic lab=vcc}
T {diode, one 5.6u/5.6u unit} 1140 -848 0 0 0.18 0.18 {}
N 1000 -810 1000 -760 {lab=b}
C {lab_pin.sym} 1000 -785 0 1 {name=l16 sig_type=std_logic lab=b}
N 1000 -760 1000 -730 {lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -700 0 0 {name=MC2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 960 -700 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 1000 -700 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {mc1/4, holds d2 at n1} 1140 -708 0 0 0.18 0.18 {}
N 1000 -670 1000 -590 {lab=d2}
C {lab_pin.sym} 1000 -630 0 1 {name=l19 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -560 0 0 {name=M2 l=1.8u w=720u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=139.8p ad=136.8p ps=767.96u pd=747.36u}
C {lab_pin.sym} 960 -560 0 0 {name=l20 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1000 -560 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {4 m1 at a quarter of its current, density ratio 16} 1140 -568 0 0 0.18 0.18 {}
N 1000 -530 1000 -450 {lab=s2}
C {lab_pin.sym} 1000 -490 0 1 {name=l22 sig_type=std_logic lab=s2}
C {sg13g2_pr/rppd.sym} 1000 -420 0 0 {name=R2 w=4u l=255.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {83 mV at 5 uA, i2 = Vt ln 16 / r2} 1140 -428 0 0 0.18 0.18 {}
N 1000 -390 1000 0 {lab=gnd}
T {5 uA} 1015 -60 0 0 0.25 0.25 {}
T {start-up} 1720 -1120 0 0 0.3 0.3 {}
N 1800 -1000 1800 -870 {lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -840 0 0 {name=MPU l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1760 -840 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1800 -840 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {weak, loses to msense once gate rises} 1940 -848 0 0 0.18 0.18 {}
N 1800 -810 1800 -590 {lab=x}
C {lab_pin.sym} 1800 -700 0 1 {name=l25 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -560 0 0 {name=MSENSE l=1.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1760 -560 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1800 -560 0 1 {name=l27 sig_type=std_logic lab=gnd}
T {holds x low while the core runs} 1940 -568 0 0 0.18 0.18 {}
N 1800 -530 1800 0 {lab=gnd}
T {0.5 uA} 1815 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -420 0 0 {name=MKICK l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2160 -420 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 2200 -420 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2200 -450 0 1 {name=l30 sig_type=std_logic lab=b}
T {pulls b down until the core starts} 2340 -428 0 0 0.18 0.18 {}
N 2200 -390 2200 0 {lab=gnd}
T {cascode bias} 2720 -1120 0 0 0.3 0.3 {}
N 2800 -1000 2800 -960 {lab=vcc}
C {sg13g2_pr/rppd.sym} 2800 -930 0 0 {name=RMPG w=0.8u l=92u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {as rmp2} 2940 -938 0 0 0.18 0.18 {}
N 2800 -900 2800 -870 {lab=pmpg}
C {lab_pin.sym} 2800 -885 0 1 {name=l31 sig_type=std_logic lab=pmpg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -840 0 0 {name=MPG l=5.6u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.904p ad=1.904p ps=11.88u pd=11.88u}
C {lab_pin.sym} 2760 -840 0 0 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 2800 -840 0 1 {name=l33 sig_type=std_logic lab=vcc}
T {one unit, 5 uA} 2940 -848 0 0 0.18 0.18 {}
N 2800 -810 2800 -760 {lab=cas}
C {lab_pin.sym} 2800 -785 0 1 {name=l34 sig_type=std_logic lab=cas}
N 2800 -760 2800 -730 {lab=cas}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -700 0 0 {name=MG l=0.7u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2760 -700 0 0 {name=l35 sig_type=std_logic lab=cas}
C {lab_pin.sym} 2800 -700 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {density of mco, so do lands at mid} 2940 -708 0 0 0.18 0.18 {}
N 2800 -670 2800 -590 {lab=mid}
C {lab_pin.sym} 2800 -630 0 1 {name=l37 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 2800 -560 0 0 {name=RG w=0.5u l=140u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {mid sits 130 mV above so, mo gets 140 mV of Vds} 2940 -568 0 0 0.18 0.18 {}
N 2800 -530 2800 0 {lab=gnd}
T {5 uA} 2815 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -280 0 0 {name=CCAS l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 3260 -280 0 0 {name=l38 sig_type=std_logic lab=cas}
C {lab_pin.sym} 3300 -280 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3300 -310 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3300 -250 0 1 {name=l41 sig_type=std_logic lab=gnd}
T {2.6 pF holds cas when mco turns on} 3440 -288 0 0 0.18 0.18 {}
T {output reference} 3820 -1120 0 0 0.3 0.3 {}
N 3900 -1000 3900 -960 {lab=vcc}
C {sg13g2_pr/rppd.sym} 3900 -930 0 0 {name=RMPR w=4u l=92u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {rmp2/5} 4040 -938 0 0 0.18 0.18 {}
N 3900 -900 3900 -870 {lab=pmpr}
C {lab_pin.sym} 3900 -885 0 1 {name=l42 sig_type=std_logic lab=pmpr}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -840 0 0 {name=MPR l=5.6u w=28u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.16p ad=6.16p ps=35.8u pd=35.8u}
C {lab_pin.sym} 3860 -840 0 0 {name=l43 sig_type=std_logic lab=b}
C {lab_pin.sym} 3900 -840 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {five units, 25 uA} 4040 -848 0 0 0.18 0.18 {}
N 3900 -810 3900 -760 {lab=ref}
C {lab_pin.sym} 3900 -785 0 1 {name=l45 sig_type=std_logic lab=ref}
N 3900 -760 3900 -730 {lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -700 0 0 {name=MCR l=0.7u w=25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5p ad=4.75p ps=51.36u pd=25.76u}
C {lab_pin.sym} 3860 -700 0 0 {name=l46 sig_type=std_logic lab=cas}
C {lab_pin.sym} 3900 -700 0 1 {name=l47 sig_type=std_logic lab=gnd}
T {mco/4, puts rd where do sits} 4040 -708 0 0 0.18 0.18 {}
N 3900 -670 3900 -590 {lab=rd}
C {lab_pin.sym} 3900 -630 0 1 {name=l48 sig_type=std_logic lab=rd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -560 0 0 {name=MR l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 3860 -560 0 0 {name=l49 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3900 -560 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {mo/4 with rr, sets ref for 25 uA} 4040 -568 0 0 0.18 0.18 {}
N 3900 -530 3900 -450 {lab=rs}
C {lab_pin.sym} 3900 -490 0 1 {name=l51 sig_type=std_logic lab=rs}
C {sg13g2_pr/rppd.sym} 3900 -420 0 0 {name=RR w=4u l=135u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {4 ro, 0.23 V of degeneration} 4040 -428 0 0 0.18 0.18 {}
N 3900 -390 3900 -310 {lab=rr}
C {lab_pin.sym} 3900 -350 0 1 {name=l52 sig_type=std_logic lab=rr}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -280 0 0 {name=MSWR l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 3860 -280 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3900 -280 0 1 {name=l54 sig_type=std_logic lab=gnd}
T {msw/4, copies its on resistance} 4040 -288 0 0 0.18 0.18 {}
N 3900 -250 3900 0 {lab=gnd}
T {25 uA} 3915 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 -140 0 0 {name=CREF l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 4360 -140 0 0 {name=l55 sig_type=std_logic lab=ref}
C {lab_pin.sym} 4400 -140 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4400 -170 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4400 -110 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {2.6 pF against what is left of the kick} 4540 -148 0 0 0.18 0.18 {}
T {output} 4920 -1120 0 0 0.3 0.3 {}
C {iopin.sym} 5000 -930 3 0 {name=p5 lab=iout}
N 5000 -930 5000 -730 {lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 -700 0 0 {name=MCO l=0.7u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} 4960 -700 0 0 {name=l62 sig_type=std_logic lab=cas}
C {lab_pin.sym} 5000 -700 0 1 {name=l63 sig_type=std_logic lab=gnd}
T {cascode, 0.7u for a gain near 30} 5140 -708 0 0 0.18 0.18 {}
N 5000 -670 5000 -450 {lab=do}
C {lab_pin.sym} 5000 -630 0 1 {name=l64 sig_type=std_logic lab=do}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 -420 0 0 {name=MO l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=48.6p ad=45.6p ps=269.72u pd=249.12u}
C {lab_pin.sym} 4960 -420 0 0 {name=l68 sig_type=std_logic lab=ref}
C {lab_pin.sym} 5000 -420 0 1 {name=l69 sig_type=std_logic lab=gnd}
T {4 mr, 1u keeps its channel fast} 5140 -428 0 0 0.18 0.18 {}
N 5000 -390 5000 -310 {lab=so}
C {lab_pin.sym} 5000 -350 0 1 {name=l70 sig_type=std_logic lab=so}
C {sg13g2_pr/rppd.sym} 5000 -280 0 0 {name=RO w=12u l=101u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {rr/4} 5140 -288 0 0 0.18 0.18 {}
N 5000 -250 5000 -170 {lab=rb}
C {lab_pin.sym} 5000 -210 0 1 {name=l71 sig_type=std_logic lab=rb}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 -140 0 0 {name=MSW l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 4960 -140 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5000 -140 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {matches mswr in the reference foot} 5140 -148 0 0 0.18 0.18 {}
N 5000 -110 5000 0 {lab=gnd}
T {100 uA} 5015 -60 0 0 0.25 0.25 {}
