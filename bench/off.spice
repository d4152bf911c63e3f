* GERM disabled with the LO and RF applied: HBT base-emitter and clamp gate voltages, IREF pin, supply current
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

.include bench/probes.spice
.save v(iref) i(vcc)

* 2 to 3 ns holds 93 lo and 94 rf periods
.control
tran 0.5p 3n 0 0.5p
meas tran iref_v avg v(iref) from=2n to=3n
meas tran i_vcc_off avg i(vcc) from=2n to=3n
let supply_off_ua = -1e6 * i_vcc_off
print supply_off_ua
set wr_singlescale
set wr_vecnames
wrdata off_devices.txt $probes
.endc
.end
