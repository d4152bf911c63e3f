* GERM transconductor base-collector bias at the operating point, LO idle
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0
xsrc rf lsrc germ_sources prf=-30 plo=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.control
op
let vbc = vector(2)
let vbc[0] = v(xdut.xcore.xgm.b1) - v(xdut.xcore.emp)
let vbc[1] = v(xdut.xcore.xgm.b2) - v(xdut.xcore.emn)
let vbc_max_v = vecmax(vbc)
let iref_v = v(iref)
let vce_gm_v = v(xdut.xcore.emp) - v(xdut.xcore.xgm.e1)
let supply_ma = -1000*i(vcc)
print vbc_max_v
print iref_v
print vce_gm_v
print supply_ma
.endc
.end
