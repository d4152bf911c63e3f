* GERM test fixture: the networks and tester loads outside the drawn core
* Inductors have Q = 15 and capacitors Q = 30 at the carrier, as series resistors.

* rf: 50 ohm single-ended in, lattice balun to rfp/rfn, shunt inductor across the core inputs, pads;
* values tuned for the drawn core, whose base wiring adds about 8 fF a side
.subckt germ_rf_net rf rfp rfn
.param w0=5.906e11 ql=15 qc=30 lb=200p cb=15f lsh=85p
l1 rf n1 {lb}
r1 n1 rfp {w0*lb/ql}
c1 rf n2 {cb}
r2 n2 rfn {1/(w0*cb*qc)}
c2 0 n3 {cb}
r3 n3 rfp {1/(w0*cb*qc)}
l2 0 n4 {lb}
r4 n4 rfn {w0*lb/ql}
lsh rfp n5 {lsh}
r5 n5 rfn {w0*lsh/ql}
cpadp rfp 0 30f
cpadn rfn 0 30f
.ends germ_rf_net

* lo: 50 ohm single-ended in, dc block and series inductor to the lo pad
.subckt germ_lo_net lsrc lo
.param w0=5.843e11 ql=15 qc=30 cdc=1p llo=60p
cdc lsrc n1 {cdc}
rdc n1 n2 {1/(w0*cdc*qc)}
llo n2 n3 {llo}
rlo n3 lo {w0*llo/ql}
cpad lo 0 30f
.ends germ_lo_net

* if: 100 ohm differential load with its pads
.subckt germ_if_load ifp ifn
rload ifp ifn 100
cpadp ifp 0 50f
cpadn ifn 0 50f
.ends germ_if_load

* test pin: its pad and the tester input
.subckt germ_test_load test
cpad test 0 30f
rin test 0 1meg
cin test 0 2p
.ends germ_test_load

* iref: 100 uA from the bench with 1 Mohm in parallel
.subckt germ_iref_src iref
iref 0 iref 100u
rpar iref 0 1meg
.ends germ_iref_src

* digital inputs: 200 ohm source resistance, the bench source gives 50 ps edges
.subckt germ_drive src pin
rdrv src pin 200
.ends germ_drive

* digital pins: en, sel and the code as the stopped logic leaves them; the code may step to
* code_late at tswitch with a 50 ps edge, and en may rise at ten from low
.subckt germ_pins en code3 code2 code1 code0 sel1 sel0 params: enable=1 code=15 sel=0 code_late=15 tswitch=1 ten=0
.param t1={tswitch+50p}
.param en0={ten > 0 ? 0 : vdd*enable}
ven en_s 0 pwl(0 {en0} {ten+1p} {en0} {ten+51p} {vdd*enable})
vc3 c3_s 0 pwl(0 {vdd*floor(code/8)} {tswitch} {vdd*floor(code/8)} {t1} {vdd*floor(code_late/8)})
vc2 c2_s 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))} {tswitch} {vdd*(floor(code/4)-2*floor(code/8))} {t1} {vdd*(floor(code_late/4)-2*floor(code_late/8))})
vc1 c1_s 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))} {tswitch} {vdd*(floor(code/2)-2*floor(code/4))} {t1} {vdd*(floor(code_late/2)-2*floor(code_late/4))})
vc0 c0_s 0 pwl(0 {vdd*(code-2*floor(code/2))} {tswitch} {vdd*(code-2*floor(code/2))} {t1} {vdd*(code_late-2*floor(code_late/2))})
vs1 s1_s 0 {vdd*floor(sel/2)}
vs0 s0_s 0 {vdd*(sel-2*floor(sel/2))}
xen en_s en germ_drive
xc3 c3_s code3 germ_drive
xc2 c2_s code2 germ_drive
xc1 c1_s code1 germ_drive
xc0 c0_s code0 germ_drive
xs1 s1_s sel1 germ_drive
xs0 s0_s sel0 germ_drive
.ends germ_pins

* rf and lo sources from 50 ohm, at the available powers given in dBm; both start at ton and the lo
* can drop to plo_late at tlo, each on a zero crossing when given in whole nanoseconds
.subckt germ_sources rf lsrc params: prf=-30 plo=0 plo_late=0 tlo=1 ton=0
.param arf={2*sqrt(2*50*1e-3*10**(prf/10))} alo={2*sqrt(2*50*1e-3*10**(plo/10))}
.param alo_late={2*sqrt(2*50*1e-3*10**(plo_late/10))}
vrf rfs 0 dc 0 sin(0 {arf} 94g {ton})
rrf rfs rf 50
blo los 0 v = (time < {ton} ? 0 : (time < {tlo} ? {alo} : {alo_late})) * sin(2 * pi * 93g * time)
rlo los lsrc 50
.ends germ_sources
