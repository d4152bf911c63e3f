* GERM mixer core: the leaf cells with estimated wire loads between them

.subckt germ_core vcc gnd rfp rfn lo ifp ifn test iref en code[3] code[2] code[1] code[0] sel[1] sel[0]
xcore vcc gnd rfp rfn lo ifp ifn test iref en code[3] code[2] code[1] code[0] sel[1] sel[0] vbias vbias germ_core_loop
.ends germ_core

* the replica bias loop closes between vbias and vbase, which the stability bench opens
.subckt germ_core_loop vcc gnd rfp rfn lo ifp ifn test iref en code[3] code[2] code[1] code[0] sel[1] sel[0] vbias vbase
xptat vcc gnd pref ptat ptat germ_ptat
xbias vcc gnd iref en enb vbias crep ibal ibif ibdet park enf enfb gfoot rfoot enf2 enf2b pref germ_bias
xgm gnd rfp rfn emp emn vbase crep enfb gfoot rfoot germ_gm
xbal vcc gnd lo lop lon ibal en park enf2b germ_lobal
xquad vcc gnd emp emn lop lon outp outn en germ_quad
xload vcc gnd outp outn ifcm germ_load
xdac vcc gnd outp outn code[3] code[2] code[1] code[0] germ_dac
xif vcc gnd outp outn ifp ifn ibif en park enf2 enf2b germ_ifamp
xdet vcc gnd lo vbias ifcm sel[1] sel[0] ibdet en test park enf2 enf2b germ_lodet

* wire loads between the blocks, from the drawn blocks' pin positions: the transconductor's emp and emn
* leave its top edge 19 um apart and enter the quad's bottom edge 3.5 um apart, about 12 um of metal3
* each; lop and lon run about 20 um from the balun to the quad's left edge; outp and outn run 20 um
* up to the loads and on to the shunt array and the IF amplifier; the RF inputs come about 30 um from
* their pads on top metal; gfoot and rfoot about 20 um to the foot switches in germ_bias; the rest
* are the first cut's estimates
xwrfp rfp gnd cparasitic C=4f
xwrfn rfn gnd cparasitic C=4f
xwlo lo gnd cparasitic C=4f
xwemp emp gnd cparasitic C=2f
xwemn emn gnd cparasitic C=2f
xwlop lop gnd cparasitic C=3f
xwlon lon gnd cparasitic C=3f
xwoutp outp gnd cparasitic C=8f
xwoutn outn gnd cparasitic C=8f
xwifp ifp gnd cparasitic C=10f
xwifn ifn gnd cparasitic C=10f
xwbias vbias gnd cparasitic C=10f
xwcm ifcm gnd cparasitic C=10f
xwtest test gnd cparasitic C=10f
xwgfoot gfoot gnd cparasitic C=5f
xwrfoot rfoot gnd cparasitic C=2f
.ends germ_core_loop
