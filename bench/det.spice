* GERM LO detector step at the test pin, LO 0 dBm then -6 dBm
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=1
xsrc rf lsrc germ_sources prf=-200 plo=0 plo_late=-6 tlo=6n
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(test) v(lo)
.control
tran 0.5p 12n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata det_test.txt v(test)
.endc
.end
