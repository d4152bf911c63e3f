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
L 4 80 -20 80 200 {}
L 4 80 180 -80 200 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=gnd dir=inout}
L 7 -100 0 -80 0 {}
T {gnd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rfp dir=in}
L 7 -100 20 -80 20 {}
T {rfp} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rfn dir=in}
L 7 -100 40 -80 40 {}
T {rfn} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=emp dir=inout}
L 7 -100 60 -80 60 {}
T {emp} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=emn dir=inout}
L 7 -100 80 -80 80 {}
T {emn} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbase dir=in}
L 7 -100 100 -80 100 {}
T {vbase} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=crep dir=inout}
L 7 -100 120 -80 120 {}
T {crep} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=enb dir=in}
L 7 -100 140 -80 140 {}
T {enb} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=gfoot dir=inout}
L 7 -100 160 -80 160 {}
T {gfoot} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=rfoot dir=inout}
L 7 -100 180 -80 180 {}
T {rfoot} -75 174 0 0 0.15 0.15 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 205 0 0 0.2 0.2 {}
