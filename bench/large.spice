* GERM compression at code 0 and the largest HBT collector-emitter voltage
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param prf=-30 early=0 tsw=1

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code={early} sel=0 code_late=0 tswitch={tsw}
xsrc rf lsrc germ_sources prf={prf} plo=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(ifp) v(ifn) v(lo) v(xdut.xcore.emp) v(xdut.xcore.emn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.xcore.outp) v(xdut.xcore.outn)
+ v(xdut.xcore.xgm.e1) v(xdut.xcore.xgm.e2) v(xdut.xcore.crep) v(xdut.xcore.xgm.erep)
+ v(xdut.xcore.xbal.tail) v(xdut.xcore.xif.e1) v(xdut.xcore.xif.e2)
+ v(xdut.xcore.xif.rep) v(xdut.xcore.xif.erep) v(xdut.xcore.xdet.det_out) v(xdut.xcore.xdet.det_emitter)
+ v(xdut.xcore.xdet.replica) v(xdut.xcore.xdet.replica_emitter)

.control
* code 0 at -30 dBm
tran 0.5p 3n 0 0.5p
linearize
wrdata large_c0_30.txt v(ifp,ifn)
destroy all

* code 15 at -14 dBm, then code 0 from 3 ns on
alterparam prf = -14
alterparam early = 15
alterparam tsw = 3n
reset
tran 0.5p 6n 0 0.5p
let vce = vector(14) * 0
let vce[0] = vecmax(v(xdut.xcore.emp) - v(xdut.xcore.xgm.e1))
let vce[1] = vecmax(v(xdut.xcore.emn) - v(xdut.xcore.xgm.e2))
let vce[2] = vecmax(v(xdut.xcore.crep) - v(xdut.xcore.xgm.erep))
let vce[3] = vecmax(v(xdut.xcore.lon) - v(xdut.xcore.xbal.tail))
let vce[4] = vecmax(v(xdut.xcore.lop) - v(xdut.xcore.xbal.tail))
let vce[5] = vecmax(v(xdut.xcore.outp) - v(xdut.xcore.emp))
let vce[6] = vecmax(v(xdut.xcore.outn) - v(xdut.xcore.emp))
let vce[7] = vecmax(v(xdut.xcore.outn) - v(xdut.xcore.emn))
let vce[8] = vecmax(v(xdut.xcore.outp) - v(xdut.xcore.emn))
let vce[9] = vecmax(v(ifn) - v(xdut.xcore.xif.e1))
let vce[10] = vecmax(v(ifp) - v(xdut.xcore.xif.e2))
let vce[11] = vecmax(v(xdut.xcore.xif.rep) - v(xdut.xcore.xif.erep))
let vce[12] = vecmax(v(xdut.xcore.xdet.det_out) - v(xdut.xcore.xdet.det_emitter))
let vce[13] = vecmax(v(xdut.xcore.xdet.replica) - v(xdut.xcore.xdet.replica_emitter))
let vce_max_v = vecmax(vce)
print vce_max_v
linearize
wrdata large_c0_14.txt v(ifp,ifn)
.endc
.end
