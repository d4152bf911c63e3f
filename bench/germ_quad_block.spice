* GERM switching quad alone, held switched, 94 GHz current transfer into the quad loads
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}

* lo as the balun leaves it, 0.3 V apart so the lop side carries all the current
vlop lop_s 0 {vdd-0.09+0.15}
vlon lon_s 0 {vdd-0.09-0.15}
rlop lop_s lop 30
rlon lon_s lon 30

ven en_s 0 {vdd}
ren en_s en 200

* transconductor collectors
iemp emp 0 dc 2.5m ac 1
iemn emn 0 dc 2.5m ac 1 180

xdut vcc 0 emp emn lop lon outp outn en germ_quad

* quad loads, behind a 0 V source in each collector lead
vsensep outp loadp 0
vsensen outn loadn 0
xrl1 vcc loadp 0 rsil w=4u l=78.9u m=1 b=0
xrl2 vcc loadn 0 rsil w=4u l=78.9u m=1 b=0
xcf1 loadp 0 cap_cmim w=12u l=12u m=1
xcf2 loadn 0 cap_cmim w=12u l=12u m=1
xrc1 loadp ifcm 0 rhigh w=0.5u l=7.044u m=1 b=0
xrc2 loadn ifcm 0 rhigh w=0.5u l=7.044u m=1 b=0

* the emitter sources are in antiphase, so the differential emitter current is 2
.control
ac lin 1 94g 94g
let quad_rf_db = db((i(vsensep) - i(vsensen)) / 2)
print quad_rf_db
.endc
.end
