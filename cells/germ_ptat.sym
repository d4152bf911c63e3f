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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout}
L 7 -100 0 -80 0 {}
T {vcc} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
L 7 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iout dir=inout}
L 7 -100 40 -80 40 {}
T {iout} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gate dir=inout}
L 7 -100 60 -80 60 {}
T {gate} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gate2 dir=inout}
L 7 -100 80 -80 80 {}
T {gate2} -75 74 0 0 0.15 0.15 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 105 0 0 0.2 0.2 {}
