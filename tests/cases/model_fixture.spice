* fixture of the mixer model tests, included after the .param and .model lines of a deck

* rf tones at 94 and 94.1 GHz from 50 ohm, the second one at the level of the first when tones=2
.param rf_emf={2*sqrt(0.1*pow(10, rf_dbm/10))}
vrf1 rf_source1 0 sin(0 {rf_emf} 94e9)
vrf2 rf_source rf_source1 sin(0 {tones > 1 ? rf_emf : 0} 94.1e9)
rrf rf_source rf 50

* lo from 50 ohm
vlo lo_source 0 sin(0 {2*sqrt(0.1*pow(10, lo_dbm/10))} 93e9)
rlo lo_source lo 50

* code pins at vdd or 0, or all at vdd/2 when code is negative
v3 code3 0 {code < 0 ? vdd/2 : vdd*floor(code/8)}
v2 code2 0 {code < 0 ? vdd/2 : vdd*(floor(code/4)-2*floor(code/8))}
v1 code1 0 {code < 0 ? vdd/2 : vdd*(floor(code/2)-2*floor(code/4))}
v0 code0 0 {code < 0 ? vdd/2 : vdd*(code-2*floor(code/2))}

rload ifp ifn 100
nmix rf lo ifp ifn code3 code2 code1 code0 0 mixer
