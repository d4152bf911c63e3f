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
let vbc = vector(3)
let vbc[0] = v(xdut.xcore.xgm.b1) - v(xdut.xcore.emp)
let vbc[1] = v(xdut.xcore.xgm.b2) - v(xdut.xcore.emn)
let vbc[2] = v(xdut.xcore.xgm.brep) - v(xdut.xcore.crep)
let vbc_max_v = vecmax(vbc)
let iref_v = v(iref)
let vce_gm_v = v(xdut.xcore.emp) - v(xdut.xcore.xgm.e1)
let supply_ma = -1000*i(vcc)
let vbc_pair_v = max(vbc[0], vbc[1])
let vbc_replica_v = vbc[2]
let balun_drop_mv = 1000*(v(vcc) - (v(xdut.xcore.lop) + v(xdut.xcore.lon))/2)
print vbc_max_v
print iref_v
print vce_gm_v
print supply_ma
print vbc_pair_v
print vbc_replica_v
print balun_drop_mv
let tail_v = v(xdut.xcore.xbal.tail)
print tail_v

* gain-setting currents, from the devices' own operating points
let gm_pair_ma = 1000*(@q.xdut.xcore.xgm.xq1.qnpn13g2[ic] + @q.xdut.xcore.xgm.xq2.qnpn13g2[ic])
let balun_tail_ma = -1000*(@q.xdut.xcore.xbal.xq1.qnpn13g2[ie] + @q.xdut.xcore.xbal.xq2.qnpn13g2[ie])
let if_pair_ma = 1000*(@q.xdut.xcore.xif.xq1.qnpn13g2[ic] + @q.xdut.xcore.xif.xq2.qnpn13g2[ic])
let ptat_ua = 1e6*@n.xdut.xcore.xptat.xmco.nsg13_lv_nmos[ids]
print gm_pair_ma
print balun_tail_ma
print if_pair_ma
print ptat_ua
.endc
.end
