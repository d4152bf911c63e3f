* GERM whole circuit in sweep mode, the sequencer stepping the gain code on every TCK
* The script that runs this deck sets prf (dBm) and compiles the sequencer into germ_seq.vvp.
.include spice/germ.spice
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src

* EN held low for 10 ns from power-up, then TCK at 2 ns with rising edges on odd nanoseconds
ven ens 0 pwl(0 0 10n 0 10.05n {vdd})
vtck tcks 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)

* frame 1, 10, 01, 0 (sweep, detector on TEST), each bit set up 1 ns before its edge; the start
* bit is taken at 33 ns, once the feet have closed at every corner, and the frame lands at 43 ns
vtdi tdis 0 pwl(0 0 32n 0 32.05n {vdd} 36n {vdd} 36.05n 0 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0)

* G at 9, which sweep mode must ignore
vg3 g3s 0 {vdd}
vg2 g2s 0 0
vg1 g1s 0 0
vg0 g0s 0 {vdd}

xden ens en germ_drive
xdtck tcks tck germ_drive
xdtdi tdis tdi germ_drive
xdg3 g3s g3 germ_drive
xdg2 g2s g2 germ_drive
xdg1 g1s g1 germ_drive
xdg0 g0s g0 germ_drive

* rf and lo from 42 ns, one TCK ahead of the frame, both on whole cycles at that time
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))} alo={2*sqrt(2*50*1e-3)}
vrf rfs 0 dc 0 sin(0 {arf} 94g 42n)
rrf rfs rf 50
blo los 0 v = (time < 42n ? 0 : {alo}) * sin(2 * pi * 93g * time)
rlo los lsrc 50
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net

* 0.5 ps steps while the carriers run, 20 ps before
vstep stepc 0 pwl(0 0 41.8n 0 41.85n 1)
nstep stepc step_limit_sweep
.model step_limit_sweep step_limit fine=0.5p coarse=20p

xdut vcc 0 rfp rfn lo ifp ifn test iref en g3 g2 g1 g0 tck tdi germ
xifload ifp ifn germ_if_load
xtest test germ_test_load

.save v(ifp) v(ifn)
.control
tran 0.5p 75n 42n 20p
linearize v(ifp) v(ifn)
wrdata sweep_if.txt v(ifp,ifn)
.endc
.end
