# GERM

GERM is a W-band Gilbert-cell down-conversion mixer macro for IHP SG13G2. It converts a 94 GHz RF
signal against a 93 GHz LO to a 1 GHz differential IF into 100 ohm, from one 1.5 to 1.6 V supply
over 0 to 85 C. A 4-bit code sets the conversion gain over more than 10 dB while the core current
stays fixed. It forms one receive channel of a network-analyser frequency extender.

The Gilbert stack fits the low supply because the transconductor's npn13G2 devices run in moderate
saturation, with their base-collector junction forward biased by about 0.3 to 0.4 V. A replica
mirror sets that bias, and the bias bench prints it at 1.5 V and 0 C.

```
 RF 50R --[lattice balun + match]--> rfp/rfn --> germ_gm (pseudo-diff, Re, replica bias) --+
                                                                                            | emp/emn
 LO 50R --[DC block + L match]--> lo --+--> germ_lobal (diff pair, 30R loads) --> germ_quad (4 x npn13G2)
                                       |                                            | outp/outn
                                       +--> germ_lodet (detector, buffer)           germ_load (R to VCC, LO filter C)
                                                  |                                 germ_dac (binary shunts, PMOS) <-- code[3:0]
                      vbias, IF common mode --> test mux <-- sel[1:0]               germ_ifamp (AC coupled, CE pair) --> ifp/ifn 100R
                                                  |
                                                TEST
```

The networks left of rfp/rfn and lo are off the core, in bench/fixture.spice, with inductor
Q = 15 and capacitor Q = 30 at the carrier.

## Results

<!-- results -->

## Use

Two commands set up and run everything on a fresh machine of this project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make conv` | builds the netlists from the schematics and runs the whole-circuit conversion at the typical corner, printing conversion gain, supply power, LO leakage and the LO swing at the quad bases |
| `make check` | builds the netlists, runs the tests (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in signoff/ and prints signoff/pending; CI runs this through .ci/run |

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. It runs the benches at every corner and over mismatch, holds each figure to the specification's limit and plants the faults. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | every bench |
| xschem | netlists from the leaf schematics |
| tclsh 8.6 | the IF-tone, loop-gain and noise measurements and their tests |
| the ihp-sg13g2 kit under PDK_ROOT | devices, models and symbols |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the seven leaf cells as xschem schematics with their symbols |
| spice/germ_core.spice | the core: the leaves with estimated wire loads between them |
| bench/ | the fixture and one ngspice deck a bench |
| meas/ | iftone.tcl (IF tones in dBm), loopgain.tcl (phase margin), nfest.tcl (noise-figure estimate) |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | tcltest tests, their case generator and cases, and the planted faults |
| doc/ | the design review, the CPU ledger, the sequencer's rules and the design failures |
