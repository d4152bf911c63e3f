* GERM transconductor two-tone test at 94.0 and 94.1 GHz, quad held switched
* The script that runs this deck sets ptone (dBm a tone).
.include bench/fixture.spice
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}
xiref iref germ_iref_src
ven ens 0 {vdd}
xen ens en germ_drive

* reference, bias and transconductor as the core connects them
xptat vcc 0 pref ptat ptat germ_ptat
xbias vcc 0 iref en enb vbias crep ibal ibif ibdet park enf enfb gfoot rfoot enf2 enf2b pref germ_bias
xgm 0 rfp rfn emp emn vbias crep enfb gfoot rfoot germ_gm
rbal ibal 0 1k
rbif ibif 0 2k
rbdet ibdet 0 10k

* quad held switched from the balun's 30 ohm loads near their dc level, into its own loads
vlop lops 0 {vdd-0.05}
vlon lons 0 {vdd-0.35}
rlop lops lop 30
rlon lons lon 30
xquad vcc 0 emp emn lop lon outp outn en germ_quad
xload vcc 0 outp outn ifcm germ_load
xwemp emp 0 cparasitic C=2f
xwemn emn 0 cparasitic C=2f
xwoutp outp 0 cparasitic C=8f
xwoutn outn 0 cparasitic C=8f
xwgfoot gfoot 0 cparasitic C=5f
xwrfoot rfoot 0 cparasitic C=2f

* two tones from 50 ohm, each at ptone available, through the rf network
.param atone={2*sqrt(2*50*1e-3*10**(ptone/10))}
vrf1 rf1 0 dc 0 sin(0 {atone} 94g)
vrf2 rf2 rf1 dc 0 sin(0 {atone} 94.1g)
rrf rf2 rf 50
xrfnet rf rfp rfn germ_rf_net

* the 94 GHz current reaches the loads through the quad, so the products are read there
.save v(outp) v(outn)
.control
tran 0.5p 11n 1n 0.5p
linearize v(outp) v(outn)
wrdata gm_tones.txt v(outp,outn)
.endc
.end
