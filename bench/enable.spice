* GERM enable edge: EN rises with the LO and RF applied
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0 ten=1n
xsrc rf lsrc germ_sources prf=-14 plo=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(ifp) v(ifn) v(en) v(lo) v(xdut.xcore.emp) v(xdut.xcore.emn) v(xdut.xcore.lop) v(xdut.xcore.lon)
+ v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.crep) v(xdut.xcore.vbias)
+ v(xdut.xcore.xgm.e1) v(xdut.xcore.xgm.e2) v(xdut.xcore.xgm.erep)
+ v(xdut.xcore.xbal.tail) v(xdut.xcore.xif.e1) v(xdut.xcore.xif.e2)
+ v(xdut.xcore.xif.rep) v(xdut.xcore.xif.erep) v(xdut.xcore.xdet.det_out) v(xdut.xcore.xdet.det_emitter)
+ v(xdut.xcore.xdet.replica) v(xdut.xcore.xdet.replica_emitter) v(xdut.xcore.xbias.gs) v(xdut.xcore.xbias.qb)
+ v(xdut.xcore.xif.bp) v(xdut.xcore.xif.bn)

.control
tran 0.5p 15n 0 0.5p
linearize
wrdata enable_all.txt v(en) v(ifp) v(ifn) v(xdut.xcore.emp) v(xdut.xcore.emn) v(xdut.xcore.lop) v(xdut.xcore.lon) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xgm.e1) v(xdut.xcore.xif.e1) v(xdut.xcore.xif.e2) v(xdut.xcore.xbal.tail) v(xdut.xcore.vbias) v(xdut.xcore.crep) v(xdut.xcore.xgm.erep) v(xdut.xcore.xif.bp)
.endc
.end
