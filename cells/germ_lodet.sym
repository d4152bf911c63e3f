v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -180 130 -180 {}
L 4 -130 180 130 180 {}
L 4 -130 -180 -130 180 {}
L 4 130 -180 130 180 {}
L 7 0 -200 0 -180 {}
L 7 0 180 0 200 {}
L 7 -150 -120 -130 -120 {}
L 7 -150 -80 -130 -80 {}
L 7 -150 -40 -130 -40 {}
L 7 -150 0 -130 0 {}
L 7 -150 40 -130 40 {}
L 7 -150 80 -130 80 {}
L 7 -150 120 -130 120 {}
L 7 130 0 150 0 {}
L 7 130 40 150 40 {}
L 7 130 80 150 80 {}
L 7 130 120 150 120 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vcc dir=inout sim_pinnumber=1}
B 5 -2.5 197.5 2.5 202.5 {name=gnd dir=inout sim_pinnumber=2}
B 5 -152.5 -122.5 -147.5 -117.5 {name=lo dir=in sim_pinnumber=3}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vbias dir=in sim_pinnumber=4}
B 5 -152.5 -42.5 -147.5 -37.5 {name=ifcm dir=in sim_pinnumber=5}
B 5 -152.5 -2.5 -147.5 2.5 {name=sel[1] dir=in sim_pinnumber=6}
B 5 -152.5 37.5 -147.5 42.5 {name=sel[0] dir=in sim_pinnumber=7}
B 5 -152.5 77.5 -147.5 82.5 {name=ib dir=in sim_pinnumber=8}
B 5 -152.5 117.5 -147.5 122.5 {name=en dir=in sim_pinnumber=9}
B 5 147.5 -2.5 152.5 2.5 {name=test dir=out sim_pinnumber=10}
B 5 147.5 37.5 152.5 42.5 {name=park dir=in sim_pinnumber=11}
B 5 147.5 77.5 152.5 82.5 {name=enf dir=in sim_pinnumber=12}
B 5 147.5 117.5 152.5 122.5 {name=enfb dir=in sim_pinnumber=13}
T {vcc} 5 -175 0 0 0.2 0.2 {}
T {gnd} 5 160 0 0 0.2 0.2 {}
T {lo} -125 -130 0 0 0.2 0.2 {}
T {vbias} -125 -90 0 0 0.2 0.2 {}
T {ifcm} -125 -50 0 0 0.2 0.2 {}
T {sel[1]} -125 -10 0 0 0.2 0.2 {}
T {sel[0]} -125 30 0 0 0.2 0.2 {}
T {ib} -125 70 0 0 0.2 0.2 {}
T {en} -125 110 0 0 0.2 0.2 {}
T {test} 90 -10 0 0 0.2 0.2 {}
T {park} 90 30 0 0 0.2 0.2 {}
T {enf} 90 70 0 0 0.2 0.2 {}
T {enfb} 90 110 0 0 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} 135 -200 0 0 0.2 0.2 {}
