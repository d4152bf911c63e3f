* GERM quad loads alone: differential IF impedance at 1 GHz
.options method=gear reltol=1e-4

vcc vcc 0 {vdd}

* quad collectors, held off
vqb qb 0 0.7
xq1 outp qb qb 0 npn13G2 Nx=3
xq2 outp qb qb 0 npn13G2 Nx=3
xq3 outn qb qb 0 npn13G2 Nx=3
xq4 outn qb qb 0 npn13G2 Nx=3

* if amplifier inputs
vbif bif 0 0.9
xcc1 outp bp cap_cmim w=20u l=20u m=1
xcc2 outn bn cap_cmim w=20u l=20u m=1
xrb1 bif bp 0 rppd w=0.5u l=2.647u m=1 b=0
xrb2 bif bn 0 rppd w=0.5u l=2.647u m=1 b=0

* 1 GHz differential drive from the quad, 10 kohm source resistance a side
iinp outp 0 dc 2.5m ac 0.5m 0
iinn outn 0 dc 2.5m ac 0.5m 180
rinp outp vcc 10k
rinn outn vcc 10k

xdut vcc 0 outp outn ifcm germ_load

.control
ac lin 1 1g 1g
let zif_ohm = abs(v(outp) - v(outn)) / 0.5m
print zif_ohm
.endc
.end
