* GERM PTAT reference, power-up with en low, standby, enable into the mixer's bias diode, enable edge
.options method=gear reltol=1e-4

* powered from zero with en low, enabled at 4 us
vcc vcc 0 pwl(0 0 10n {vdd})
ven enx 0 pwl(0 0 4u 0 4.00005u {vdd})
venb enbx 0 pwl(0 0 10n {vdd} 4u {vdd} 4.00005u 0)
ren enx en 200
renb enbx enb 200
xptat vcc 0 en enb iout gate gate germ_ptat

* mixer's bias diode and the mirror gates on its line
vout iout load 0
xload load load vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=1.36p ad=1.52p ps=9.88u pd=8.76u
xgates vcc load vcc vcc sg13_lv_pmos w=14u l=5u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* second copy on a steady supply for the enable edge, iout held at 0.8 V
vcc2 vcc2 0 {vdd}
ven2 enx2 0 pulse(0 {vdd} 1n 50p 50p 1 2)
venb2 enbx2 0 pulse({vdd} 0 1n 50p 50p 1 2)
ren2 enx2 en2 200
renb2 enbx2 enb2 200
xedge vcc2 0 en2 enb2 iout2 gate2 gate2 germ_ptat
vhold iout2 0 0.8
hsense sense 0 vhold 1k

.control
tran 1n 4.5u 0 2n
meas tran standby_a avg i(vcc) from=3.8u to=3.99u
meas tran off_a avg i(vout) from=3.8u to=3.99u
meas tran iout_a avg i(vout) from=4.4u to=4.5u
meas tran supply_a avg i(vcc) from=4.4u to=4.5u
let standby_ua = -1e6 * standby_a
let off_ua = -1e6 * off_a
let iout_ua = -1e6 * iout_a
let supply_ua = -1e6 * supply_a
print iout_ua supply_ua standby_ua off_ua

* rs carries the replica branch that the output copies
set wr_singlescale
set wr_vecnames
wrdata ptat_power.txt v(xptat.rs)

* sense reads the output current, 1 V per mA
tran 5p 30n 0 20p
wrdata ptat_edge.txt v(sense)
.endc
.end
