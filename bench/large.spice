* GERM compression at code 0, and the largest HBT collector-emitter and clamp gate voltages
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

.include bench/probes.spice
.save v(ifp) v(ifn)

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
set wr_singlescale
set wr_vecnames
wrdata large_devices.txt $probes
unset wr_singlescale
unset wr_vecnames
linearize
wrdata large_c0_14.txt v(ifp,ifn)
.endc
.end
