* GERM PTAT reference, power-up into the mixer's bias diode, its output always on
.options method=gear reltol=1e-4

* powered from zero
vcc vcc 0 pwl(0 0 10n {vdd})
xptat vcc 0 iout gate gate germ_ptat

* mixer's bias diode and the mirror gates on its line
vout iout load 0
xload load load vcc vcc sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=1.36p ad=1.52p ps=9.88u pd=8.76u
xgates vcc load vcc vcc sg13_lv_pmos w=14u l=5u ng=1 m=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

.control
tran 1n 4u 0 2n
meas tran iout_a avg i(vout) from=3.8u to=3.99u
meas tran supply_a avg i(vcc) from=3.8u to=3.99u
let iout_ua = -1e6 * iout_a
let supply_ua = -1e6 * supply_a
print iout_ua supply_ua

* rs carries the replica branch that the output copies
set wr_singlescale
set wr_vecnames
wrdata ptat_power.txt v(xptat.rs)
.endc
.end
