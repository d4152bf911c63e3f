v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 120 -80 180 {}
L 4 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout}
L 7 -100 0 -80 0 {}
T {vcc} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
L 7 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in}
L 7 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=in}
L 7 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ifp dir=out}
L 7 80 0 100 0 {}
T {ifp} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ifn dir=out}
L 7 80 20 100 20 {}
T {ifn} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ib dir=in}
L 7 -100 80 -80 80 {}
T {ib} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
L 7 -100 100 -80 100 {}
T {en} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=park dir=in}
L 7 -100 120 -80 120 {}
T {park} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=enf dir=in}
L 7 -100 140 -80 140 {}
T {enf} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=enfb dir=in}
L 7 -100 160 -80 160 {}
T {enfb} -75 154 0 0 0.15 0.15 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 185 0 0 0.2 0.2 {}
