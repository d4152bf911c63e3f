* GERM PTAT core loop gain, broken between the cell's gate and gate2 pins
.options method=gear reltol=1e-4
.param vt=1 it=0

vcc vcc 0 {vdd}
xptat vcc 0 iout gate gate2 germ_ptat
vout iout load 0
xload load load vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=1.36p ad=1.52p ps=9.88u pd=8.76u

* series voltage and shunt current injection at the break, gate being the driving side
vprobe gate2 gate dc 0 ac {vt}
iprobe 0 gate dc 0 ac {it}

* the sweep starts at 1 kHz because the largest gain of this loop is its dc value
.control
ac dec 100 1e3 1e12
let vx = v(gate)
alterparam vt = 0
alterparam it = 1
reset
ac dec 100 1e3 1e12
let ix = i(vprobe)
let vx1 = ac1.vx
set wr_singlescale
set wr_vecnames
wrdata ptat_loop.txt vx1 ix
.endc
.end
