* GERM IF path gain at every code, quad held switched, 1 GHz AC
.include spice/germ_core.spice
.include bench/fixture.spice
.options method=gear reltol=1e-4
.param ifcode=15

vcc vcc 0 {vdd}
xiref iref germ_iref_src
xpins en code3 code2 code1 code0 sel1 sel0 germ_pins enable=1 code={ifcode} code_late={ifcode} sel=0

* 1 GHz straight into the transconductor pads: the rf network is tuned for 94 GHz
vin rfs 0 dc 0 ac 1
rinp rfs rfp 50
rinn 0 rfn 50
cpadp rfp 0 30f
cpadn rfn 0 30f

* lo pin held 0.35 V above its own bias, so the balun and the quad sit switched
vlo los 0 {vdd*0.82+0.35}
rlo los lo 50

xdut vcc 0 rfp rfn lo ifp ifn test iref en code3 code2 code1 code0 sel1 sel0 germ_core
xifload ifp ifn germ_if_load
xtest test germ_test_load

.control
let gain = vector(16)
let code = 0
while code < 16
  alterparam ifcode = $&code
  reset
  ac lin 1 1g 1g
  let gain[code] = db(v(ifp) - v(ifn))
  destroy
  let code = code + 1
end
setplot new
let code = vector(16)
let gain_db = gain
setscale code
set wr_vecnames
wrdata ifpath_gain.txt gain_db
.endc
.end
