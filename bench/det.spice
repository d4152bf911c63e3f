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
linearize
* levels: the mean over the last ns of each 6 ns step (samples at 0.5 ps)
let high = mean(v(test)[10000,12000])
let low = mean(v(test)[22000,24000])
let step_mv = 1000 * abs(high - low)
* settling: the last time after the step that test is more than 1 mV from its final level
let late = v(test)[12000,24000]
let t_late = time[12000,24000]
let away = abs(late - low) gt 1e-3
let settle_ns = 1e9 * (vecmax(away * t_late) - 6e-9)
print step_mv
print settle_ns
.endc
.end
