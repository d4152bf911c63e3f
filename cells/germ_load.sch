v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 260 0 0 {name=p2 lab=gnd}
C {iopin.sym} -300 0 0 0 {name=p3 lab=outp}
C {iopin.sym} 700 0 0 1 {name=p4 lab=outn}
C {opin.sym} 200 200 1 0 {name=p5 lab=ifcm}
N -300 -200 400 -200 {lab=vcc}
N 0 -200 0 -130 {lab=vcc}
N 400 -200 400 -130 {lab=vcc}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=RL1 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {140 ohm, 0.34 v drop at 2.5 ma} 20 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rsil.sym} 400 -100 0 0 {name=RL2 w=4u l=78.9u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {matched to rl1} 420 -120 0 0 0.18 0.18 {}
N -300 0 0 0 {lab=outp}
N 0 -70 0 0 {lab=outp}
N 400 -70 400 0 {lab=outn}
N 400 0 700 0 {lab=outn}
N -150 0 -150 70 {lab=outp}
C {sg13g2_pr/cap_cmim.sym} -150 100 0 0 {name=CF1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {0.2 pf lo filter} -130 110 0 0 0.18 0.18 {}
N 550 0 550 70 {lab=outn}
C {sg13g2_pr/cap_cmim.sym} 550 100 0 0 {name=CF2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {0.2 pf lo filter} 570 110 0 0 0.18 0.18 {}
N 0 0 100 0 {lab=outp}
N 100 0 100 40 {lab=outp}
C {sg13g2_pr/rhigh.sym} 100 70 0 0 {name=RC1 w=0.5u l=7.045u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {20k, if common mode tap} 120 50 0 0 0.18 0.18 {}
N 300 0 400 0 {lab=outn}
N 300 0 300 40 {lab=outn}
C {sg13g2_pr/rhigh.sym} 300 70 0 0 {name=RC2 w=0.5u l=7.045u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {matched to rc1} 320 50 0 0 0.18 0.18 {}
N 100 100 100 140 {lab=ifcm}
N 300 100 300 140 {lab=ifcm}
N 100 140 300 140 {lab=ifcm}
N 200 140 200 200 {lab=ifcm}
N -150 130 -150 260 {lab=gnd}
N 550 130 550 260 {lab=gnd}
N -300 260 550 260 {lab=gnd}
