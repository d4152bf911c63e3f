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
L 4 80 -20 80 360 {}
L 4 80 360 -80 360 {}
L 4 -80 360 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcc dir=inout}
L 7 -100 0 -80 0 {}
T {vcc} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gnd dir=inout}
L 7 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in}
L 7 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en dir=in}
L 7 -100 60 -80 60 {}
T {en} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=enb dir=out}
L 7 -100 80 -80 80 {}
T {enb} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbias dir=out}
L 7 -100 100 -80 100 {}
T {vbias} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=crep dir=inout}
L 7 -100 120 -80 120 {}
T {crep} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibal dir=out}
L 7 -100 140 -80 140 {}
T {ibal} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=ibif dir=out}
L 7 -100 160 -80 160 {}
T {ibif} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ibdet dir=out}
L 7 -100 180 -80 180 {}
T {ibdet} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=park dir=out}
L 7 -100 200 -80 200 {}
T {park} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=enf dir=out}
L 7 -100 220 -80 220 {}
T {enf} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=enfb dir=out}
L 7 -100 240 -80 240 {}
T {enfb} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=gfoot dir=inout}
L 7 -100 260 -80 260 {}
T {gfoot} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=rfoot dir=inout}
L 7 -100 280 -80 280 {}
T {rfoot} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=enf2 dir=out}
L 7 -100 300 -80 300 {}
T {enf2} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=enf2b dir=out}
L 7 -100 320 -80 320 {}
T {enf2b} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=pref dir=inout}
L 7 -100 340 -80 340 {}
T {pref} -75 334 0 0 0.15 0.15 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 365 0 0 0.2 0.2 {}
