* GERM enable: power-up with EN tied to VCC, a long disable, then a rise, a fall and a rise 10 ns later with the LO at 0 dBm and the RF at -14 dBm applied
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param tdown=1.5u trise=3u tfall={trise+30n} tagain={tfall+10n}

* vcc from 0 in 10 ns with en following it, so the core comes up enabled
vcc vcc 0 pwl(0 0 10n {vdd})
ven en_s 0 pwl(0 0 10n {vdd} {tdown} {vdd} {tdown+50p} 0 {trise} 0 {trise+50p} {vdd} {tfall} {vdd} {tfall+50p} 0 {tagain} 0 {tagain+50p} {vdd})
xen en_s en germ_drive
vcode code_s 0 {vdd}
xc3 code_s code3 germ_drive
xc2 code_s code2 germ_drive
xc1 code_s code1 germ_drive
xc0 code_s code0 germ_drive
xs1 0 sel1 germ_drive
xs0 0 sel0 germ_drive

xiref iref germ_iref_src
xsrc rf lsrc germ_sources prf=-14 plo=0 ton={trise-1n}
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

* 0.5 ps steps once the carriers run, 1 ns before
vstep stepc 0 pwl(0 0 {trise-1.05n} 0 {trise-1n} 1)
nstep stepc step_limit_enable
.model step_limit_enable step_limit fine=0.5p coarse=1n

.include bench/probes.spice
.save v(ifp) v(ifn) v(xdut.xcore.xptat.rs)

.control
tran 0.5p 3065n 0 1n
set wr_singlescale
set wr_vecnames
wrdata enable_devices.txt $probes v(xdut.xcore.xptat.rs)
unset wr_singlescale
unset wr_vecnames
wrdata enable_if.txt v(ifp,ifn)
.endc
.end
