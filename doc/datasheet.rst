GERM W-band down-conversion mixer
=================================

GERM is a Gilbert-cell down-conversion mixer macro for IHP SG13G2. It converts a 94 GHz RF signal
against a 93 GHz LO to a 1 GHz differential IF into 100 ohm, from one 1.5 to 1.6 V supply over
0 to 85 C. A 4-bit code sets the conversion gain over more than 10 dB while the core current
stays fixed. One macro forms a receive channel of a network-analyser frequency extender, which
takes a large reflected wave at low gain and a weak one at high gain.

Design
------

.. code-block:: text

    RF 50R --[lattice balun + match]--> RFP/RFN --> transconductor (pseudo-differential, Re, replica bias)
                                                          | emitters of the quad
    LO 50R --[DC block + L match]--> LO --+--> LO balun --> switching quad (4 x npn13G2)
                                          |                       | outp/outn
                                          +--> LO detector        loads to VCC, gain DAC <-- code[3:0]
                                                    |             IF amplifier --> IFP/IFN into 100R
                         bias, IF common mode --> test mux <-- sel[1:0] --> TEST
                                                    |
                       TCK, TDI, EN, G[3:0] --> test sequencer

The transconductor is a pair of npn13G2 (Nx = 3) with 10 ohm emitter resistors, biased at about
1.9 mA a side at 27 C from a replica. Its devices run in moderate saturation, with their
base-collector junction forward biased by 0.32 to 0.37 V at 1.5 V and 0 C over the process
corners, which lets the transconductor, the quad and the loads stack within the 1.5 V supply. A
MOS stage holds the replica's collector at a copy of the quad's base level less one
base-emitter voltage, so the replica sees the pair's own base-collector bias. The LO balun is a
differential pair with a 7.2 mA tail and 30 ohm loads that set the quad's base level about 110 mV
under VCC and swing the quad bases by about 200 mV peak at typical.

The currents that set the gain (the transconductor's replica, the balun's tail and the IF
amplifier's replica) are copies of an on-chip PTAT reference, 100 uA at 27 C over an rppd
resistor, so they rise with absolute temperature and hold gm = I/VT, at 0.83 to 1.31 times
their typical value over the process corners (doc/bias.rst). The reference's core runs
whenever VCC is present and draws about 56 uA. IREF sets the level of the replica's collector.

The quad's loads are resistors to VCC with LO filter capacitors. The gain DAC places four
binary-weighted differential shunts across the loads, each split around a PMOS switch. Bit k
high opens its shunt, so code 15 has no shunt and the highest gain, and the current in the
core never changes with the code. The IF amplifier is an AC-coupled, emitter-degenerated
pseudo-differential pair at about 3.75 mA a side at 27 C whose loads drive the 100 ohm IF load.

The LO detector taps the LO pin ahead of the balun through 10 fF, because the balun limits. It
is a square-law HBT detector with an unpumped replica for its baseline, buffered onto a 4:1
CMOS mux. The test sequencer (doc/sequencer.rst) selects what the mux puts on TEST, passes G to
the DAC, or steps the code on every TCK in sweep mode.

EN low cuts every bias but the PTAT reference's core, shunts IREF to GND, shorts every HBT base
to its emitter and parks the emitter networks near 0.55 V. When EN rises, the replicas and the bias come up first, and the
pairs' emitter feet close through RC delays, the transconductor's about 7 ns after EN and the
IF amplifier's and the detector's 1.5 to 3 ns after it, so no HBT exceeds 1.5 V
collector-emitter on the way. The sequencer is reset while EN is low.

The bias, drop and swing figures of this section are from the bias and conv benches of the
sign-off run of 2026-12-20 at commit 720c765, on the core with the four drawn blocks extracted
(transistors). The delays of the feet are from the schematic runs of the enable notes in
doc/failures.rst, not from that run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VCC, GND
     - supply
     - 1.5 to 1.6 V for the analog core and the sequencer
   * - RFP, RFN
     - input
     - 94 GHz, from the RF port through the off-core lattice balun and match
   * - LO
     - input
     - 93 GHz, from the LO port through the off-core DC block and match, biased inside
   * - IFP, IFN
     - output
     - 1 GHz differential into 100 ohm
   * - TEST
     - output
     - analog test pin, open in normal mode
   * - IREF
     - input
     - 100 uA reference current for the replica collector's level, shunted to GND while EN is low
   * - EN
     - input
     - high enables the core, low disables it and resets the sequencer
   * - G[3:0]
     - input
     - gain code, 15 is the highest gain
   * - TCK, TDI
     - input
     - test clock and serial test input of the sequencer

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VCC
     - 1.5 to 1.6 V, 1.55 V typical
   * - Temperature
     - 0 to 85 C
   * - LO power at the LO port
     - 0 dBm at 93 GHz from 50 ohm
   * - RF power at the RF port
     - up to -14 dBm at 94 GHz from 50 ohm, for less than 1 dB of compression at code 0
   * - IREF
     - 100 uA from a source with at least 1 Mohm and 0.4 to 1.2 V of compliance
   * - IF load
     - 100 ohm differential with at most 50 fF a pad
   * - TEST load
     - 1 Mohm in parallel with 2 pF
   * - Logic levels (EN, G, TCK, TDI)
     - VCC CMOS, driven through at most 200 ohm with 50 ps edges
   * - TCK
     - up to 500 MHz

The RF network is an LC lattice balun (200 pH and 15 fF) with an 85 pH shunt inductor across
RFP and RFN, and the LO network is a 1 pF DC block and a 60 pH series inductor. Every
characterisation below includes both, with inductor Q of 15 and capacitor Q of 30 at the
carrier, and 30 fF pads.

Rules
-----

EN must be held low from power-up until VCC is within 1.5 to 1.6 V, and for at least 2 us
after that, so the PTAT reference has started. Once EN has fallen it must stay low for at least
100 ns before it rises again. A macro whose EN is tied to VCC gets no reset of
its sequencer, which may then wake in sweep or hold mode and ignore G. After EN rises, the IF
output is within 0.5 dB of its final level after the start-up time in the table below.

The sequencer is set by a frame on TDI, sampled on the rising edge of TCK: a start bit of 1,
mode[1:0], sel[1:0] and an even parity bit over mode, sel and itself, most significant bit
first. TDI idles low. In reset and in normal mode, code = G and TEST is open, so the macro needs
no clock in normal use.

The IF outputs sit at the common mode given below and must be AC coupled or loaded
differentially only. IREF must be a current source: the pin sits near 0.6 V while enabled.

Electrical characteristics
--------------------------

The figures below are the minimum, typical (tt) and maximum over the five sign-off corners (tt
at 1.55 V and 27 C, slow_cold and slow_hot at 1.5 V with slow devices and passives at 0 and
85 C, slow_hot_fast_passives at 1.5 V and 85 C with slow devices and fast passives, fast_cold
at 1.6 V with fast devices at 0 C) and, where a row has them, over ten fixed-seed mismatch
samples at tt. "Transistors" means the core with the transconductor, the quad, the loads and the
gain DAC extracted from their drawn layouts (capacitance only) and the other four blocks as
transistor-level schematics with estimated wire loads. "Model" means the Verilog-A model with
parameters from block runs at the same corner. The detector and IREF figures are at the
conditions named, at every corner.

.. generated characteristics

.. list-table:: Electrical characteristics, sign-off run of 2026-12-20 at commit 720c765
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Conversion gain
     - code 15, RF -30 dBm
     - 7.74
     - 11.8
     - 14.3
     - dB
     - transistors
   * - Gain range, code 15 to code 0
     - IF path AC at 1 GHz, quad held switched
     - 11.6
     - 12.8
     - 13.6
     - dB
     - transistors
   * - Smallest gain step
     - neighbouring codes
     - 0.454
     - 0.469
     - 0.478
     - dB
     - transistors
   * - Gain compression
     - code 0, -30 to -14 dBm
     - 0.237
     - 0.376
     - 0.564
     - dB
     - transistors
   * - Input IP3, two tones
     - code 0, 94.0 and 94.1 GHz
     - -0.65
     - 0.766
     - 2.33
     - dBm
     - model
   * - Model against transistors
     - largest gain difference over the 16 codes
     - 0.289
     - 0.289
     - 0.337
     - dB
     - model and transistors
   * - Rising steps in sweep mode
     - TCK 2 ns
     - 15
     - 15
     - 15
     - 
     - transistors and logic
   * - LO leakage at the IF output
     - code 15, LO 0 dBm
     - -98.9
     - -92.6
     - -50.2
     - dBm
     - transistors
   * - Noise figure, single sideband (estimate)
     - code 15, quad at its crossing point
     - 15.6
     - 17.8
     - 20.9
     - dB
     - transistors, .noise
   * - Supply power
     - code 15, enabled
     - 29.4
     - 33.2
     - 36.9
     - mW
     - transistors
   * - Supply current, disabled
     - LO and RF applied
     - 24
     - 32.8
     - 42.2
     - uA
     - transistors
   * - Start-up time
     - EN rising to IF within 0.5 dB
     - 12
     - 14.4
     - 16.9
     - ns
     - transistors
   * - IF output common mode
     - code 15
     - 0.854
     - 1.01
     - 1.13
     - V
     - transistors
   * - IREF pin voltage
     - 1.5 V, 0 C
     - 0.578
     - 0.627
     - 0.678
     - V
     - transistors
   * - Transconductor base-collector bias
     - 1.5 V, 0 C, LO idle
     - 0.331
     - 0.356
     - 0.39
     - V
     - transistors
   * - Largest HBT Vce, enabled
     - RF -14 dBm, codes 0 and 15
     - 1.13
     - 1.15
     - 1.18
     - V
     - transistors
   * - Largest HBT Vce, enable edge
     - RF -14 dBm, LO 0 dBm
     - 1.25
     - 1.35
     - 1.44
     - V
     - transistors
   * - Largest HBT Vbe, disabled
     - mean over LO periods
     - 0.0119
     - 0.0141
     - 0.0158
     - V
     - transistors
   * - Bias loop phase margin
     - replica loop
     - 72.4
     - 77.8
     - 85.7
     - deg
     - transistors
   * - Detector step at TEST
     - LO 0 dBm to -6 dBm
     - 86
     - 101
     - 115
     - mV
     - transistors
   * - Detector settling at TEST
     - to 1 mV
     - 1.23
     - 1.59
     - 1.68
     - ns
     - transistors

.. end of generated characteristics

The noise figure is an estimate from .noise with the quad held at its crossing point, because
ngspice has no periodic noise analysis. It misses the 16 dB that the specification asks of its
stretch row.

Gain by code
------------

In sweep mode the sequencer steps the code on every TCK at 2 ns, with the RF at -30 dBm and the
LO at 0 dBm, and the gain of each code is read over the second nanosecond of its two. The model
column is the Verilog-A model at the same corner, with its gain per code taken from the IF path's
AC response and scaled to one whole-circuit conversion at code 15.

.. generated codes

.. list-table:: Conversion gain by code in sweep mode (dB), sign-off run of 2026-12-20 at commit 720c765
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - model, tt
   * - 0
     - -0.70
     - -2.00
     - -3.61
     - 0.98
     - -0.99
   * - 1
     - -0.33
     - -1.62
     - -3.20
     - 1.34
     - -0.52
   * - 2
     - 0.11
     - -1.19
     - -2.76
     - 1.77
     - -0.04
   * - 3
     - 0.60
     - -0.71
     - -2.27
     - 2.27
     - 0.49
   * - 4
     - 1.12
     - -0.20
     - -1.77
     - 2.80
     - 1.04
   * - 5
     - 1.70
     - 0.37
     - -1.20
     - 3.39
     - 1.63
   * - 6
     - 2.31
     - 0.96
     - -0.61
     - 4.01
     - 2.26
   * - 7
     - 2.99
     - 1.62
     - 0.04
     - 4.71
     - 2.95
   * - 8
     - 3.70
     - 2.31
     - 0.71
     - 5.45
     - 3.67
   * - 9
     - 4.51
     - 3.09
     - 1.48
     - 6.29
     - 4.48
   * - 10
     - 5.38
     - 3.93
     - 2.28
     - 7.19
     - 5.36
   * - 11
     - 6.37
     - 4.87
     - 3.19
     - 8.23
     - 6.35
   * - 12
     - 7.44
     - 5.89
     - 4.17
     - 9.37
     - 7.44
   * - 13
     - 8.70
     - 7.07
     - 5.28
     - 10.72
     - 8.69
   * - 14
     - 10.12
     - 8.39
     - 6.50
     - 12.26
     - 10.12
   * - 15
     - 11.80
     - 9.92
     - 7.88
     - 14.16
     - 11.81

.. end of generated codes

Layout and logic
----------------

The transconductor, the quad, the loads and the gain DAC are drawn by one Magic script each
(pictures in doc/img/) and pass the kit's DRC deck and LVS. The sequencer is routed by the kit's
stock OpenROAD flow with TCK at 2 ns and a 5% derate, at 1.35 V and 125 C (slow) and at 1.65 V
and -40 C (fast).

.. generated areas

.. list-table:: Areas, sign-off run of 2026-12-20 at commit 720c765
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - germ_gm
     - 2428
     - drawn layout
   * - germ_quad
     - 382
     - drawn layout
   * - germ_load
     - 4981
     - drawn layout
   * - germ_dac
     - 5467
     - drawn layout
   * - germ_seq
     - 3861
     - routed core area

.. end of generated areas

Figures
-------

The plots are drawn by doc/plots.tcl (make plots) from the spec folder of the sign-off run of
2026-12-20 at commit 720c765, and the layouts by doc/layout_png.py (make pictures) from the
layouts that the same commit builds.

.. figure:: img/gain_code.png

   Conversion gain by code in sweep mode at each corner (transistors, with the model dashed).

.. figure:: img/if_spectrum.png

   IF output at code 15 over the last nanosecond of the conversion run at tt (transistors).

.. figure:: img/gain_input.png

   Gain against available RF power at tt: the model's cubic at codes 0 and 15, and the
   transistors at -30 and -14 dBm. At code 15 the IF amplifier compresses first (1.6 dB at
   -14 dBm), which the model's input cubic does not describe. The specification holds the
   compression at code 0 only.

.. figure:: img/detector.png

   TEST with the detector selected, as the LO falls from 0 dBm to -6 dBm at 6 ns (transistors).

.. figure:: img/germ_gm.png

   Drawn transconductor: the pair and its replica in one row with dummies.

.. figure:: img/germ_quad.png

   Drawn quad: four npn13G2 in a 2 x 2 common centroid, emitter pairs on the diagonals.

.. figure:: img/germ_load.png

   Drawn quad loads, the two branches mirrored about the centre line.

.. figure:: img/germ_dac.png

   Drawn gain DAC, the shunt halves mirrored about the centre line.
