* GERM two-tone test on the transistors at code 0, tones at 94.0 and 94.1 GHz, -20 dBm each
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param ptone=-20

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=0 sel=0

.param atone={2*sqrt(2*50*1e-3*10**(ptone/10))} alo={2*sqrt(2*50*1e-3)}
vrf1 rf1 0 dc 0 sin(0 {atone} 94g)
vrf2 rf2 rf1 dc 0 sin(0 {atone} 94.1g)
rrf rf2 rf 50
blo los 0 v = {alo} * sin(2 * pi * 93g * time)
rlo los lsrc 50
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net

xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(ifp) v(ifn)
.control
tran 0.5p 13n 3n 0.5p
linearize v(ifp) v(ifn)
wrdata two_tone_if.txt v(ifp,ifn)
.endc
.end
