# GERM

GERM is a W-band Gilbert-cell down-conversion mixer macro for IHP SG13G2. It converts a 94 GHz RF
signal against a 93 GHz LO to a 1 GHz differential IF into 100 ohm, from one 1.5 to 1.6 V supply
over 0 to 85 C. A 4-bit code sets the conversion gain over more than 10 dB while the core current
stays fixed. It forms one receive channel of a network-analyser frequency extender.

The Gilbert stack fits the low supply because the transconductor's npn13G2 devices run in moderate
saturation, with their base-collector junction forward biased by up to 0.45 V at 1.5 V and
0 C. A replica mirror sets that bias, with its collector held at a copy of the quad's base level
less one base-emitter voltage, and the bias bench prints the bias of the pair and the replica.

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

The datasheet, doc/datasheet.rst, gives the pins, the operating rules and the electrical
characteristics over the corners. A test sequencer (rtl/germ_seq.sv, doc/sequencer.rst) passes
the gain code or steps it on every TCK in sweep mode and chooses what the test pin shows. A
Verilog-A model (model/germ_mix.va, doc/model.rst) carries the gain per code and the cubic
compression for records too long for the transistors.

Two more leaves bias the core. germ_ptat is a PTAT reference over rppd, whose 100 uA at 27 C the
transconductor's replica, the balun's tail and the IF amplifier's replica copy, so their gm holds
over temperature (doc/bias.rst). It and its output run whenever VCC is present. germ_bias holds
the PMOS mirrors with their cascodes, the MOS stage of the replica loop, the park divider and the
enable logic of the pairs' feet; IREF biases the follower that sets the mirrors' cascode level.
The networks left of rfp/rfn and lo are off the core, in bench/fixture.spice, with inductor
Q = 15 and capacitor Q = 30 at the carrier.

The transconductor, the quad, the quad loads and the shunt array are drawn by one Magic script
each in layout/ (pictures in doc/img/). Each has its own configuration of kind analog that checks
it with the kit's DRC deck and LVS and holds one row on the block alone, and every bench of the
whole circuit simulates their extracted netlists (capacitance only) with the other blocks as
schematics. While disabled, every HBT has its base shorted to its emitter and its emitter network
parked near 0.55 V. The pairs' emitter feet close on a sense of their bias, the transconductor's
first and slowly, after sinks on the quad's emitters have pulled its collectors off VCC, and open
at once when EN falls, before anything is parked. In the enable bench no HBT exceeds 1.37 V
collector-emitter at any corner, over a power-up with EN tied to VCC, a rise after 1.5 us low, a
fall and a rise 10 ns after it (doc/datasheet.rst, doc/failures.rst).

## Results

The figures below come from `signoff run signoff/germ.toml`, run by .ci/run in a clean clone on
2026-12-20 at commit 5ea4bf5 (verdict SIGNOFF PASS, every one of the 33 rows met at the five
corners and over mismatch, the three planted faults of that configuration caught, and the four
drawn blocks' configurations each SIGNOFF PASS with the quad's layout fault caught).
Every figure of a transistor row is from the core with the transconductor, the quad, the quad
loads and the shunt array extracted from their drawn layouts (capacitance only) and the other
five blocks (germ_ptat, germ_bias, germ_lobal, germ_ifamp and germ_lodet) as transistor-level
schematics with estimated wire loads. signoff calls such a run "on the schematic" because some
blocks are still schematics. The model rows come from the Verilog-A model with parameters from
runs of those netlists at the same corner (doc/model.rst), the sweep rows from the whole circuit
with the sequencer's RTL co-simulated, and the sequencer rows from Icarus and the kit's OpenROAD
flow (doc/sequencer.rst). Everything unmet stands in signoff/pending, which CI prints. The noise
figure is an estimate from .noise (see meas/nfest.tcl) and its row, like LO leakage, is a
stretch row that gates nothing. The last seven rows are the project's own: three on the oxide of
the MOS that sit on LO and RF nodes, and four on the PTAT reference (doc/bias.rst).

<!-- results -->
<!-- generated by doc/results.tcl (make results) from the spec folder of a sign-off run -->
| Row | Limit | Unit | tt | slow_cold | slow_hot | slow_hot_fast_passives | fast_cold | Mismatch, worst of the samples | Status |
|---|---|---|---|---|---|---|---|---|---|
| model_agreement: largest conversion gain difference between the model and the transistors over the 16 codes (model) | at least 0, at most 1 | dB | 0.2295 | 0.3107 | 0.295 | 0.3151 | 0.2174 |  | met on the schematic |
| sweep_function: rising gain steps in the whole circuit's sweep mode, with the sequencer stepping the code (transistors and logic) | at least 15 | steps | 15 | 15 | 15 | 15 | 15 |  | met on the schematic |
| function_tt: whole circuit at typical, code 15, 94 GHz RF against a 93 GHz LO at 0 dBm, 1 GHz IF into 100 ohm (transistors) | at least 6 | dB | 11.66 |  |  |  |  |  | met on the schematic |
| cg_code15: conversion gain at code 15, IF power into 100 ohm over available RF power (transistors) | at least 6 | dB | 11.66 | 7.795 | 9.1 | 9.206 | 13.62 |  | met on the schematic |
| cg_code15_mismatch: conversion gain at code 15 over mismatch (transistors) | at least 6 | dB |  |  |  |  |  | 10.75 (10 samples) | met on the schematic |
| vce_enable_edge: largest collector-emitter voltage of any HBT from the rising edge of EN until the core has settled, with the LO at 0 dBm and the RF at -14 dBm applied (transistors) | at most 1.5 | V | 1.304 | 1.288 | 1.273 | 1.347 | 1.364 |  | met on the schematic |
| vbc_transconductor: transconductor base-collector forward bias at the DC operating point with the LO idle, at 1.5 V and 0 C (transistors) | at most 0.45 | V | 0.3308 | 0.3431 | 0.3431 | 0.356 | 0.3227 |  | met on the schematic |
| vbc_transconductor_mismatch: transconductor base-collector forward bias at the DC operating point with the LO idle, at 1.5 V and 0 C, over mismatch (transistors) | at most 0.45 | V |  |  |  |  |  | 0.3489 (10 samples) | met on the schematic |
| vce_enabled: largest collector-emitter voltage of any HBT while enabled, with the RF at -14 dBm and the LO at 0 dBm, at codes 0 and 15 (transistors) | at most 1.5 | V | 1.169 | 1.181 | 1.167 | 1.236 | 1.179 |  | met on the schematic |
| clamp_disabled: largest magnitude of any HBT's base-emitter voltage, averaged over whole LO periods, while disabled with the LO and RF applied (transistors) | at least 0, at most 0.05 | V | 0.01431 | 0.01607 | 0.01271 | 0.01306 | 0.01542 |  | met on the schematic |
| bias_loop_stability: phase margin of the replica bias loop (transistors) | at least 45 | deg | 82.12 | 83.88 | 89.08 | 88.81 | 77.75 |  | met on the schematic |
| gain_range: gain from code 15 to code 0, IF path AC response at 1 GHz with the quad held switched (transistors) | at least 10 | dB | 13.06 | 12.73 | 11.95 | 11.7 | 13.74 |  | met on the schematic |
| gain_step: smallest gain step between neighbouring codes, so gain rises monotonically with code (transistors) | at least 0.05 | dB | 0.4727 | 0.4684 | 0.4593 | 0.4502 | 0.4807 |  | met on the schematic |
| gain_range_mismatch: gain range over mismatch (transistors) | at least 10 | dB |  |  |  |  |  | 12.85 (10 samples) | met on the schematic |
| gain_step_mismatch: smallest gain step over mismatch (transistors) | at least 0.05 | dB |  |  |  |  |  | 0.463 (10 samples) | met on the schematic |
| compression_code0: magnitude of the gain change at code 0 from -30 dBm to -14 dBm input (transistors) | at least 0, at most 1 | dB | 0.465 | 0.4969 | 0.2671 | 0.2375 | 0.6251 |  | met on the schematic |
| iip3_code0: two-tone input third-order intercept at code 0, referred to the power available at the RF port (model) | at least -8 | dBm | 0.4827 | 0.5236 | 2.05 | 2.591 | -1.051 |  | met on the schematic |
| lo_detector_step: DC step at the test pin when the LO falls from 0 dBm to -6 dBm (transistors) | at least 40 | mV | 98.13 | 96.15 | 82.5 | 71.32 | 111.3 |  | met on the schematic |
| power_tt: supply power at code 15 (transistors) | at least 0, at most 35 | mW | 32.58 |  |  |  |  |  | met on the schematic |
| power_tt_mismatch: supply power at code 15 over mismatch (transistors) | at least 0, at most 35 | mW |  |  |  |  |  | 33.94 (10 samples) | met on the schematic |
| sequencer_bench: self-checking sequencer bench (logic) | at least 0, at most 0 | failures | 0 |  |  |  |  |  | met |
| sequencer_reset: outputs still unknown after reset in Icarus (logic) | at least 0, at most 0 | outputs | 0 |  |  |  |  |  | met |
| sequencer_setup: worst setup slack at the slow corner with a 5% derate (logic) | at least 0 | ns | 0.4999 |  |  |  |  |  | met |
| sequencer_hold: worst hold slack at the fast corner with a 5% derate (logic) | at least 0 | ns | 0.0619 |  |  |  |  |  | met |
| sequencer_routing: violations left by the detailed router (logic) | at least 0, at most 0 | violations | 0 |  |  |  |  |  | met |
| sequencer_drc: markers of the kit's KLayout deck on the routed sequencer (logic) | at least 0, at most 0 | violations | 0 |  |  |  |  |  | met |
| nf_ssb_code15: single-sideband noise figure at code 15, an estimate from .noise with the quad held at its crossing point | at most 16 | dB | 17.55 | 19.76 | 20.66 | 20.25 | 15.15 |  | missed on the schematic (stretch) |
| lo_leakage: LO power at the IF output into 100 ohm | at most -25 | dBm | -91.08 | -94.89 | -99.85 | -107.9 | -83.7 |  | met on the schematic (stretch) |
| lo_leakage_mismatch: LO power at the IF output into 100 ohm, over mismatch | at most -25 | dBm |  |  |  |  |  | -47.23 (10 samples) | met on the schematic (stretch) |
| oxide_thin_disabled: largest gate-to-channel voltage of a thin-oxide MOS on an LO or RF node while disabled, with the LO at 0 dBm and the RF at -14 dBm (transistors); 1.65 V is what the kit characterises its thin oxide to | at most 1.65 | V | 1.584 | 1.535 | 1.54 | 1.535 | 1.629 |  | met on the schematic |
| oxide_thin_enabled: largest gate-to-channel voltage of a thin-oxide MOS on an LO or RF node while enabled, with the LO at 0 dBm and the RF at -14 dBm (transistors) | at most 1.65 | V | 1.552 | 1.502 | 1.502 | 1.502 | 1.602 |  | met on the schematic |
| oxide_thick_disabled: largest gate-to-channel voltage of a thick-oxide clamp on an LO or RF node while disabled, against the 3.3 V of the kit's thick-oxide devices (transistors) | at most 3.3 | V | 1.393 | 1.34 | 1.349 | 1.363 | 1.442 |  | met on the schematic |
| ptat_mismatch: spread of the PTAT reference's output current over mismatch, as sigma over mean, at most 1% (transistors) | at most 0.01 | sigma/mean |  |  |  |  |  | 0.00419 (sigma/mean of 10 samples) | met on the schematic |
| ptat_current: supply current of the PTAT reference with its output, which is always on, its budget in the supply power (transistors) | at least 0, at most 160 | uA | 155.7 |  |  |  |  |  | met on the schematic |
| ptat_loop_gain: largest loop gain of the PTAT reference's self-biased loop, which must stay under 1 at every frequency (transistors) | at most -6 | dB | -10.63 | -10.71 | -10.57 | -10.38 | -10.61 |  | met on the schematic |
| ptat_start: time from VCC at 90% until the PTAT reference is within 1% of its final current, in the whole core with EN tied to VCC (transistors) | at least 0, at most 1500 | ns | 931.2 | 1023 | 920 | 792.6 | 897.7 |  | met on the schematic |
<!-- end of results -->

## Use

Two commands set up and run everything on a fresh machine of this project's kind, from the
repository's root:

| Command | What it does |
|---|---|
| `make conv` | builds the netlists from the schematics and the drawn layouts and runs the whole-circuit conversion at the typical corner, printing conversion gain, supply power, LO leakage and the LO swing at the quad bases |
| `make check` | builds the netlists and the layouts, runs the tests (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in signoff/ and prints signoff/pending. CI runs this through .ci/run |
| `make pictures` | redraws the pictures of the drawn blocks in doc/img/ from the built layouts |
| `make plots` | redraws the datasheet's plots in doc/img/ with gnuplot from the last sign-off run in build/signoff |
| `make datasheet RUN="..."` | fills the datasheet's tables from the last sign-off run in build/signoff, naming that run as RUN in their captions |
| `make two_tone` | runs the two-tone test on the transistors at code 0 and tt, too long for CI (doc/model.rst records its result) |
| `signoff sim bench/crossed.toml BENCH --corner CORNER` | runs a block's shortest bench at a crossing of process, passives, supply and temperature beyond the sign-off corners, outside CI (doc/corners.rst records the results) |

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. It runs the benches at every corner and over mismatch, holds each figure to the specification's limit and plants the faults. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | every bench |
| xschem | netlists from the leaf schematics |
| Magic 8.3 | the drawn blocks, from layout/*.tcl |
| KLayout | the kit's PCells for the npn13G2, rppd and rhigh that the scripts place (layout/kitcell.py), and the pictures (doc/layout_png.py); signoff also runs the kit's DRC deck with it |
| netgen | LVS, run by signoff |
| tclsh 8.6 | the measurements in meas/ and their tests, the command benches and the flow script |
| OpenVAF | the Verilog-A mixer model and the bench's step limiter, compiled for ngspice |
| Icarus Verilog 13 | the sequencer's testbench and reset test, and its RTL inside ngspice through d_cosim |
| OpenROAD-flow-scripts under FLOW_HOME | the sequencer's place and route on the kit's stock flow, with OpenROAD, Yosys and KLayout |
| gnuplot | the datasheet's plots (make plots only, not CI) |
| tcllib | the json and csv packages that the datasheet and results scripts read (make datasheet and make results only, not CI) |
| the ihp-sg13g2 kit under PDK_ROOT | devices, models and symbols |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the nine leaf cells as xschem schematics with their symbols (the seven blocks, germ_ptat and germ_bias) |
| layout/ | one Magic script a drawn block, the shared drawing procedures, and the call into the kit's PCells |
| spice/germ_core.spice | the core: the leaves with estimated wire loads between them |
| spice/germ.spice | the macro: the core with the sequencer co-simulated from its RTL |
| rtl/ | the test sequencer in SystemVerilog and the wrapper that d_cosim loads |
| model/ | the Verilog-A mixer model |
| flow/ | the sequencer's flow configuration, constraints, the script that runs the flow and the reader of its reports |
| bench/ | the fixture, one ngspice deck a bench, the lists of HBTs and clamps that the device measurements read, the short benches of the drawn blocks, the model and sweep benches (model.tcl, sweep.tcl, runs.tcl and their decks), the sequencer's testbench and reset test (seq.tcl), the step limiter of the sweep and the configuration of the runs too long for CI (longer.toml) |
| meas/ | iftone.tcl (IF tones in dBm, settling), loopgain.tcl (phase margin), nfest.tcl (noise-figure estimate), devices.tcl (Vce, mean Vbe, gate oxide voltage), codes.tcl (gain range and step), levels.tcl (detector step and settling), modelfit.tcl (model gains, gains by code in sweep mode, rising steps and agreement) |
| signoff/ | the configuration of the whole circuit, one of kind analog a drawn block, the copy of the locked limits and the pending list |
| tests/ | tcltest tests, their case generator and cases, and the planted faults |
| doc/ | the datasheet, the bias law, the design review, the CPU ledger, the drawn blocks and their floorplan, the gain lineup over corners, the crossed corners, the model, the sequencer, the design failures, the pictures of the drawn blocks and the datasheet's plots, and the scripts that make them |
