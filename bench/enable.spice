* GERM power-up and enable edge: VCC rises with EN low, then EN rises with the LO at 0 dBm and the RF at -14 dBm applied
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param ten=2u

* vcc from 0 in 10 ns, so the reference starts as it does at power-up
vcc vcc 0 pwl(0 0 10n {vdd})
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0 ten={ten}
xsrc rf lsrc germ_sources prf=-14 plo=0 ton={ten-1n}
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net
xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

* 0.5 ps steps once the carriers run, 1 ns while the supply and the reference come up
vstep stepc 0 pwl(0 0 {ten-1.05n} 0 {ten-1n} 1)
nstep stepc step_limit_enable
.model step_limit_enable step_limit fine=0.5p coarse=1n

.include bench/probes.spice
.save v(ifp) v(ifn) v(xdut.xcore.xptat.rs)

.control
tran 0.5p 2023.5n 0 1n
set wr_singlescale
set wr_vecnames
wrdata enable_devices.txt $probes v(xdut.xcore.xptat.rs)
unset wr_singlescale
unset wr_vecnames
wrdata enable_if.txt v(ifp,ifn)
.endc
.end
