* GERM replica bias loop gain, broken between vbias and vbase
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param vt=1 it=0

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0
xsrc rf lsrc germ_sources prf=-30 plo=0
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 vbias vbase germ_core_loop
xifload ifp ifn germ_if_load
xtest test germ_test_load

* series voltage and shunt current injection at the break, vbias being the driving side
vprobe vbase vbias dc 0 ac {vt}
iprobe 0 vbias dc 0 ac {it}

.control
ac dec 100 1e5 1e12
let vx = v(vbias)
alterparam vt = 0
alterparam it = 1
reset
ac dec 100 1e5 1e12
let ix = i(vprobe)
let vx1 = ac1.vx
set wr_singlescale
set wr_vecnames
wrdata stab_loop.txt vx1 ix
.endc
.end
