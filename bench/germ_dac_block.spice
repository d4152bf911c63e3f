* GERM gain DAC between the quad loads and the IF amplifier input, 1 GHz AC
.options method=gear reltol=1e-4
.param dcode=15

vcc vcc 0 {vdd}
vbias ifbias 0 0.9

* quad collectors: half the transconductor current each side, 10k output resistance
iquadp outp 0 dc 2.5m ac 0.5
iquadn outn 0 dc 2.5m ac 0.5 180
rquadp outp 0 10k
rquadn outn 0 10k

* quad loads
xrlp vcc outp 0 rsil w=4u l=78.9u m=1 b=0
xrln vcc outn 0 rsil w=4u l=78.9u m=1 b=0
xcfp outp 0 cap_cmim w=12u l=12u m=1
xcfn outn 0 cap_cmim w=12u l=12u m=1
xrcp outp ifcm 0 rhigh w=0.5u l=7.044u m=1 b=0
xrcn outn ifcm 0 rhigh w=0.5u l=7.044u m=1 b=0

* if amplifier input: coupling capacitor, base bias resistor, pair base
xccp outp inp cap_cmim w=20u l=20u m=1
xccn outn inn cap_cmim w=20u l=20u m=1
xrbp inp ifbias 0 rppd w=0.5u l=2.647u m=1 b=0
xrbn inn ifbias 0 rppd w=0.5u l=2.647u m=1 b=0
cbasep inp 0 8f
cbasen inn 0 8f

* code pins through 200 ohm
vc3 c3s 0 {vdd*floor(dcode/8)}
vc2 c2s 0 {vdd*(floor(dcode/4)-2*floor(dcode/8))}
vc1 c1s 0 {vdd*(floor(dcode/2)-2*floor(dcode/4))}
vc0 c0s 0 {vdd*(dcode-2*floor(dcode/2))}
rc3 c3s code3 200
rc2 c2s code2 200
rc1 c1s code1 200
rc0 c0s code0 200

xdut vcc 0 outp outn code3 code2 code1 code0 germ_dac

.control
let gain = vector(16)
let code = 0
while code < 16
  alterparam dcode = $&code
  reset
  op
  ac lin 1 1g 1g
  let gain[code] = db(v(inp) - v(inn))
  destroy all
  let code = code + 1
end
let range_db = gain[15] - gain[0]
let steps = gain[1,15] - gain[0,14]
let step_min_db = vecmin(steps)
print range_db
print step_min_db
.endc
.end
