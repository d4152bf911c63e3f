* GERM model at every code, 2 ns a code, RF at prf against the LO at 0 dBm
* The script that runs this deck sets prf (dBm), iip3 (dBm) and gain0 to gain15 (dB).
.include bench/fixture.spice
.model germ_mix_fit germ_mix gain0_db={gain0} gain1_db={gain1} gain2_db={gain2} gain3_db={gain3}
+ gain4_db={gain4} gain5_db={gain5} gain6_db={gain6} gain7_db={gain7} gain8_db={gain8} gain9_db={gain9}
+ gain10_db={gain10} gain11_db={gain11} gain12_db={gain12} gain13_db={gain13} gain14_db={gain14}
+ gain15_db={gain15} iip3_dbm={iip3} vdd={vdd}

xsrc rf lo germ_sources prf={prf} plo=0

* code k from 2k to 2k + 2 ns
vcode0 code0 0 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
vcode1 code1 0 pulse(0 {vdd} 3.975n 50p 50p 3.95n 8n)
vcode2 code2 0 pulse(0 {vdd} 7.975n 50p 50p 7.95n 16n)
vcode3 code3 0 pulse(0 {vdd} 15.975n 50p 50p 15.95n 32n)

nmix rf lo ifp ifn code3 code2 code1 code0 0 germ_mix_fit
xifload ifp ifn germ_if_load

.control
tran 0.4p 32n 0 0.1p
linearize v(ifp) v(ifn)
wrdata model_codes.txt v(ifp,ifn)
.endc
.end
