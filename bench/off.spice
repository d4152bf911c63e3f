* GERM disabled: HBT base-emitter voltages and the IREF pin with the LO and RF applied
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=0 code=15 sel=0
xsrc rf lsrc germ_sources prf=-14 plo=0 plo_late=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(iref) v(lo) v(xdut.xcore.emp) v(xdut.xcore.emn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.xcore.xgm.b1) v(xdut.xcore.xgm.b2) v(xdut.xcore.xgm.e1) v(xdut.xcore.xgm.e2)
+ v(xdut.xcore.xgm.brep) v(xdut.xcore.xgm.erep) v(xdut.xcore.xbal.vbb) v(xdut.xcore.xbal.tail)
+ v(xdut.xcore.xif.bp) v(xdut.xcore.xif.bn) v(xdut.xcore.xif.e1) v(xdut.xcore.xif.e2)
+ v(xdut.xcore.xif.brep) v(xdut.xcore.xif.erep) v(xdut.xcore.xdet.det_base) v(xdut.xcore.xdet.det_emitter)
+ v(xdut.xcore.xdet.replica) v(xdut.xcore.xdet.replica_emitter)

* samples 4000 to 6000 (2 to 3 ns at 0.5 ps) hold 93 lo and 94 rf periods
.control
tran 0.5p 3n 0 0.5p
linearize
let vbe = vector(14) * 0
let d = v(xdut.xcore.xgm.b1) - v(xdut.xcore.xgm.e1)
let vbe[0] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xgm.b2) - v(xdut.xcore.xgm.e2)
let vbe[1] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xgm.brep) - v(xdut.xcore.xgm.erep)
let vbe[2] = abs(mean(d[4000,6000]))
let d = v(lo) - v(xdut.xcore.xbal.tail)
let vbe[3] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xbal.vbb) - v(xdut.xcore.xbal.tail)
let vbe[4] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.lop) - v(xdut.xcore.emp)
let vbe[5] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.lon) - v(xdut.xcore.emp)
let vbe[6] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.lop) - v(xdut.xcore.emn)
let vbe[7] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.lon) - v(xdut.xcore.emn)
let vbe[8] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xif.bp) - v(xdut.xcore.xif.e1)
let vbe[9] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xif.bn) - v(xdut.xcore.xif.e2)
let vbe[10] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xif.brep) - v(xdut.xcore.xif.erep)
let vbe[11] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xdet.det_base) - v(xdut.xcore.xdet.det_emitter)
let vbe[12] = abs(mean(d[4000,6000]))
let d = v(xdut.xcore.xdet.replica) - v(xdut.xcore.xdet.replica_emitter)
let vbe[13] = abs(mean(d[4000,6000]))
let vbe_max_v = vecmax(vbe)
let iref_v = mean(v(iref)[4000,6000])
print iref_v
print vbe_max_v
.endc
.end
