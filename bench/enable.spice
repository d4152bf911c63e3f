* GERM enable edge: EN rises at 0.5 ns with the LO at 0 dBm and the RF at -14 dBm applied
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0 ten=0.5n
xsrc rf lsrc germ_sources prf=-14 plo=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.include bench/probes.spice
.save v(ifp) v(ifn)

.control
tran 0.5p 24n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata enable_devices.txt $probes
unset wr_singlescale
unset wr_vecnames
linearize v(ifp) v(ifn)
wrdata enable_if.txt v(ifp,ifn)
.endc
.end
