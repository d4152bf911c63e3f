* GERM transconductor alone, differential gm at 94 GHz with the replica as a diode
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}

* replica run as a diode from 0.83 mA, so each pair device mirrors about 2.5 mA
ibias vcc crep 0.83m
rfeed crep vbase 1k

* clamps released, feet to ground
venb enbs 0 0
renb enbs enb 200

* quad emitters seen as 0.55 V behind 10 ohm
vcolp colp 0 0.55
vcoln coln 0 0.55
rcolp colp emp 10
rcoln coln emn 10

* differential rf from 50 ohm per side, with the pads
vrfp rfps 0 dc 0 ac 0.5 0
vrfn rfns 0 dc 0 ac 0.5 180
rrfp rfps rfp 50
rrfn rfns rfn 50
cpadp rfp 0 30f
cpadn rfn 0 30f

xdut 0 rfp rfn emp emn vbase crep enb 0 0 germ_gm

.control
save v(rfp) v(rfn) i(vcolp) i(vcoln)
op
let ic_ma = -1000*i(vcolp)
print ic_ma
ac lin 1 94g 94g
let gm_ms = 1000*abs((i(vcolp) - i(vcoln))/(v(rfp) - v(rfn)))
print gm_ms
ac lin 1 1g 1g
let gm_1g_ms = 1000*abs((i(vcolp) - i(vcoln))/(v(rfp) - v(rfn)))
print gm_1g_ms
.endc
.end
