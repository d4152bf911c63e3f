* GERM model two-tone test at code 0, tones at 94.0 and 94.1 GHz against a 93 GHz LO
* The script that runs this deck sets ptone (dBm a tone), iip3 (dBm) and gain0 to gain15 (dB).
.include bench/fixture.spice
.model germ_mix_fit germ_mix gain0_db={gain0} gain1_db={gain1} gain2_db={gain2} gain3_db={gain3}
+ gain4_db={gain4} gain5_db={gain5} gain6_db={gain6} gain7_db={gain7} gain8_db={gain8} gain9_db={gain9}
+ gain10_db={gain10} gain11_db={gain11} gain12_db={gain12} gain13_db={gain13} gain14_db={gain14}
+ gain15_db={gain15} iip3_dbm={iip3} vdd={vdd}

.param atone={2*sqrt(2*50*1e-3*10**(ptone/10))} alo={2*sqrt(2*50*1e-3)}
vrf1 rf1 0 dc 0 sin(0 {atone} 94g)
vrf2 rf2 rf1 dc 0 sin(0 {atone} 94.1g)
rrf rf2 rf 50
vlo los 0 dc 0 sin(0 {alo} 93g)
rlo los lo 50

vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

nmix rf lo ifp ifn code3 code2 code1 code0 0 germ_mix_fit
xifload ifp ifn germ_if_load

* the tanh switch has harmonics far above the carriers, so the step is finer than the
* transistor benches' and the data are resampled at 0.4 ps
.control
tran 0.4p 10.5n 0.5n 0.1p
linearize v(ifp) v(ifn)
wrdata model_tones.txt v(ifp,ifn)
.endc
.end
