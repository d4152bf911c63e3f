* GERM single-sideband noise figure at code 15, an estimate from .noise
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param plo=0 rhold=1e12

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code=15 sel=0

* rf source at the top level, so that .noise can refer to it
vrf rfs 0 dc 0 ac 1 sin(0 {2*sqrt(2*50*1e-3*10**(-30/10))} 94g)
rrf rfs rf 50
xsrc rfunused lsrc germ_sources prf=-200 plo={plo}
rrfunused rfunused 0 50
xrfnet rf rfp rfn germ_rf_net
xlonet lsrc lo germ_lo_net

* holds the quad switched through the lo pin in the front-end run
vhold hold 0 {vdd*0.82+0.35}
rhold hold lo {rhold}

xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.control
* back end: quad at its crossing point with no lo, output noise at 1 GHz
alterparam plo = -200
reset
noise v(ifp,ifn) vrf lin 1 1g 1g
let back = onoise_spectrum^2
echo "back_end_v2_per_hz $&back" > noise_terms.txt
destroy all

* front end: quad held switched, noise at 94 GHz referred to the 50 ohm source
alterparam rhold = 50
reset
noise v(xdut.xcore.outp,xdut.xcore.outn) vrf lin 1 94g 94g
let front = inoise_spectrum^2
echo "front_end_v2_per_hz $&front" >> noise_terms.txt
destroy all

* conversion gain, as in conv
alterparam plo = 0
alterparam rhold = 1e12
reset
save v(ifp) v(ifn)
tran 0.5p 4n 0 0.5p
linearize
wrdata noise_if.txt v(ifp,ifn)
.endc
.end
