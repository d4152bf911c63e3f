* GERM conversion gain, supply power and LO leakage at code 15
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

.save v(ifp) v(ifn) v(xdut.xcore.lop) v(xdut.xcore.lon) v(vcc) i(vcc)
.control
tran 0.5p 4n 0 0.5p
let supply_mw = -1000*v(vcc)*i(vcc)
meas tran power_mw avg supply_mw from=3n to=4n
meas tran if_cm_v avg v(ifp) from=3n to=4n
linearize
wrdata conv_if.txt v(ifp,ifn)
wrdata conv_lo.txt v(xdut.xcore.lop,xdut.xcore.lon)
.endc
.end
