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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout}
L 7 -100 0 -80 0 {}
T {vcc} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
L 7 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=outp dir=inout}
L 7 -100 40 -80 40 {}
T {outp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outn dir=inout}
L 7 -100 60 -80 60 {}
T {outn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code[3] dir=in}
L 7 -100 80 -80 80 {}
T {code[3]} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code[2] dir=in}
L 7 -100 100 -80 100 {}
T {code[2]} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code[1] dir=in}
L 7 -100 120 -80 120 {}
T {code[1]} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code[0] dir=in}
L 7 -100 140 -80 140 {}
T {code[0]} -75 134 0 0 0.15 0.15 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 165 0 0 0.2 0.2 {}
