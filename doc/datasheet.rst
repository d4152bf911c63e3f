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
base-collector junction forward biased by 0.32 to 0.36 V at 1.5 V and 0 C over the process
corners, which lets the transconductor, the quad and the loads stack within the 1.5 V supply. A
MOS stage holds the replica's collector at a copy of the quad's base level less one
base-emitter voltage, so the replica sees the pair's own base-collector bias. The LO balun is a
differential pair with a 7.2 mA tail and 30 ohm loads that set the quad's base level about 110 mV
under VCC and swing the quad bases by about 200 mV peak at typical.

The currents that set the gain (the transconductor's replica, the balun's tail and the IF
amplifier's replica) are copies of an on-chip PTAT reference, 100 uA at 27 C over an rppd
resistor, so they rise with absolute temperature and hold gm = I/VT, at 0.83 to 1.31 times
their typical value over the process corners (doc/bias.rst). The reference and its output run
whenever VCC is present and draw about 156 uA. IREF biases the follower that
sets the cascode level of the PMOS mirrors, and a PTAT sink sets the level of the replica's
collector.

The quad's loads are resistors to VCC with LO filter capacitors. The gain DAC places four
binary-weighted differential shunts across the loads, each split around a PMOS switch. Bit k
high opens its shunt, so code 15 has no shunt and the highest gain, and the current in the
core never changes with the code. The IF amplifier is an AC-coupled, emitter-degenerated
pseudo-differential pair at about 3.75 mA a side at 27 C whose loads drive the 100 ohm IF load.

The LO detector taps the LO pin ahead of the balun through 10 fF, because the balun limits. It
is a square-law HBT detector with an unpumped replica for its baseline, buffered onto a 4:1
CMOS mux. The test sequencer (doc/sequencer.rst) selects what the mux puts on TEST, passes G to
the DAC, or steps the code on every TCK in sweep mode.

EN low opens the emitter feet of the transconductor, the IF amplifier and the detector, cuts
the two large bias feeds, turns the balun's tail off, shunts IREF to GND, shorts every HBT base
to its emitter and parks the emitter networks and the bias lines near 0.55 V. The PTAT reference
and its output keep running, so the bias line pref stays at its level. When EN rises, the
quad's clamps open and two small sinks (18 to 36 uA over the corners, 28 uA at tt, from
operating points of the bias deck) pull the quad's emitters off VCC. The
transconductor's foot closes once a sense of the reference current has passed about 60% of its
value, and it closes over a few nanoseconds, so the collectors have come down before the
transconductor conducts. The IF amplifier's and the detector's feet and the balun's tail follow
on a second sense, after their bases have settled. When EN falls, every foot opens at once and
the bases and emitters are parked only once their foot is open, on a park line that is always
up. At power-up with EN tied to VCC the feet wait for the reference. In the enable bench no
HBT exceeds 1.37 V collector-emitter at any corner, over a power-up with EN tied to VCC, a rise
after 1.5 us low, a fall 30 ns after a rise and a rise 10 ns after a fall (the table below).
Shorter pulses of EN were not simulated. While disabled the macro draws
0.54 to 0.89 mA over the corners (0.65 mA at tt, the table below), most of it the reference's
output and the small feeds that run into the shunts holding their blocks off, the price of a
bias line that is ready the moment EN rises. The sequencer is reset while EN is low.

The base-collector bias and the LO swing of this section are from the bias and conv benches of
the clean-clone CI run of 2026-12-20 at commit 5ea4bf5, and the currents and the balun's drop
from the operating points of the table in doc/bias.rst, all on the core with the four drawn
blocks extracted (transistors). The feet's closing times are from the scratch runs of the enable notes in doc/failures.rst.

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
   * - Supply ramp
     - VCC rises from 0 V in 10 ns or longer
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

The characteristics below hold with the LO at 0 dBm. The conversion gain falls as the LO rises
above 0 dBm, and at slow_cold an LO 3 dB above 0 dBm takes the conversion gain at code 15 below
the specification's 6 dB. A supply ramp faster than 10 ns with EN high takes an HBT of the LO
balun past 1.5 V collector-emitter, because the balun's base bias lags VCC on its 1 pF
capacitor and its tail is still low when VCC arrives. A return of VCC from a dip within 1 ns
does the same, and slower returns from a dip were not simulated. Both were found in runs of the
whole core on the transistors with the LO power or the ramp changed, outside the sign-off
benches.

Rules
-----

The analog core sets no rule on EN's timing. The cases above are the ones simulated, and a
pulse of EN shorter than 10 ns was not. EN's one rule is the sequencer's reset (doc/sequencer.rst): EN must be low once VCC is within 1.5 to 1.6 V,
for at least 10 ns or 4 TCK periods, whichever is longer. A macro whose EN is tied to VCC gets no
reset of its sequencer, which may then wake in sweep or hold mode and ignore G.
After EN rises, the IF output is within 0.5 dB of its final level after the start-up time in the
table below. At power-up with EN high, the IF output comes up once the PTAT reference has
started (the reference start-up time below).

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
gain DAC extracted from their drawn layouts (capacitance only) and the other five blocks as
transistor-level schematics with estimated wire loads. "Model" means the Verilog-A model with
parameters from block runs at the same corner. The detector and IREF figures are at the
conditions named, at every corner.

.. generated characteristics

.. list-table:: Electrical characteristics, clean-clone CI run of 2026-12-20 at commit 5ea4bf5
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
     - 7.8
     - 11.7
     - 13.6
     - dB
     - transistors
   * - Gain range, code 15 to code 0
     - IF path AC at 1 GHz, quad held switched
     - 11.7
     - 13.1
     - 13.7
     - dB
     - transistors
   * - Smallest gain step
     - neighbouring codes
     - 0.45
     - 0.473
     - 0.486
     - dB
     - transistors
   * - Gain compression
     - code 0, -30 to -14 dBm
     - 0.237
     - 0.465
     - 0.625
     - dB
     - transistors
   * - Input IP3, two tones
     - code 0, 94.0 and 94.1 GHz
     - -1.05
     - 0.483
     - 2.59
     - dBm
     - model, note below
   * - Model against transistors
     - largest gain difference over the 16 codes
     - 0.217
     - 0.23
     - 0.315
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
     - -108
     - -91.1
     - -47.2
     - dBm
     - transistors
   * - Noise figure, single sideband (estimate)
     - code 15, quad at its crossing point
     - 15.2
     - 17.6
     - 20.7
     - dB
     - transistors, .noise
   * - Supply power
     - code 15, enabled
     - 25.2
     - 32.6
     - 41.1
     - mW
     - transistors
   * - Supply current, disabled
     - LO and RF applied
     - 536
     - 649
     - 893
     - uA
     - transistors
   * - Start-up time
     - EN rising to IF within 0.5 dB
     - 10.1
     - 13.9
     - 15.9
     - ns
     - transistors
   * - Largest HBT Vce, power-up
     - EN tied to VCC, VCC from 0 V in 10 ns
     - 1.22
     - 1.3
     - 1.36
     - V
     - transistors
   * - Largest HBT Vce, EN rising
     - after 1.5 us low, LO 0 dBm, RF -14 dBm
     - 1.21
     - 1.21
     - 1.3
     - V
     - transistors
   * - Largest HBT Vce, EN falling
     - LO 0 dBm, RF -14 dBm
     - 1.21
     - 1.21
     - 1.35
     - V
     - transistors
   * - Largest HBT Vce, EN rising again
     - 10 ns after falling
     - 1.18
     - 1.18
     - 1.31
     - V
     - transistors
   * - IF output common mode
     - code 15
     - 0.783
     - 1.03
     - 1.17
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
     - 0.323
     - 0.331
     - 0.356
     - V
     - transistors
   * - Largest HBT Vce, enabled
     - RF -14 dBm, codes 0 and 15
     - 1.17
     - 1.17
     - 1.24
     - V
     - transistors
   * - Largest HBT Vce, edges of EN
     - all four cases above
     - 1.27
     - 1.3
     - 1.36
     - V
     - transistors
   * - Largest HBT Vbe, disabled
     - mean over LO periods
     - 0.0127
     - 0.0143
     - 0.0161
     - V
     - transistors
   * - Bias loop phase margin
     - replica loop
     - 77.8
     - 82.1
     - 89.1
     - deg
     - transistors
   * - Reference current
     - PTAT output
     - 99.3
     - 100
     - 101
     - uA
     - transistors
   * - Reference start-up
     - VCC at 90% to within 1%, EN tied to VCC
     - 793
     - 931
     - 1.02e+03
     - ns
     - transistors
   * - Reference loop gain
     - largest over frequency
     - -10.7
     - -10.6
     - -10.4
     - dB
     - transistors
   * - Detector step at TEST
     - LO 0 dBm to -6 dBm
     - 71.3
     - 98.1
     - 111
     - mV
     - transistors
   * - Detector settling at TEST
     - to 1 mV
     - 1.24
     - 1.52
     - 1.58
     - ns
     - transistors

.. end of generated characteristics

The input IP3 row is the model's: on the transistors, the whole core's two-tone intercept at tt
reads -2.37 dBm, 2.7 dB under the model's at the same commit (make two_tone at tt at commit
e09b199, doc/model.rst).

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

.. list-table:: Conversion gain by code in sweep mode (dB), clean-clone CI run of 2026-12-20 at commit 5ea4bf5
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
     - model, tt
   * - 0
     - -1.18
     - -4.64
     - -2.56
     - -2.19
     - 0.09
     - -1.41
   * - 1
     - -0.78
     - -4.25
     - -2.14
     - -1.78
     - 0.47
     - -0.94
   * - 2
     - -0.33
     - -3.82
     - -1.68
     - -1.34
     - 0.92
     - -0.45
   * - 3
     - 0.17
     - -3.33
     - -1.18
     - -0.85
     - 1.43
     - 0.08
   * - 4
     - 0.71
     - -2.80
     - -0.65
     - -0.34
     - 1.97
     - 0.64
   * - 5
     - 1.30
     - -2.22
     - -0.08
     - 0.23
     - 2.57
     - 1.24
   * - 6
     - 1.92
     - -1.61
     - 0.53
     - 0.81
     - 3.21
     - 1.87
   * - 7
     - 2.62
     - -0.93
     - 1.19
     - 1.46
     - 3.92
     - 2.57
   * - 8
     - 3.34
     - -0.21
     - 1.88
     - 2.13
     - 4.66
     - 3.30
   * - 9
     - 4.16
     - 0.59
     - 2.66
     - 2.89
     - 5.51
     - 4.13
   * - 10
     - 5.05
     - 1.46
     - 3.49
     - 3.69
     - 6.43
     - 5.02
   * - 11
     - 6.06
     - 2.44
     - 4.42
     - 4.60
     - 7.48
     - 6.02
   * - 12
     - 7.16
     - 3.52
     - 5.43
     - 5.58
     - 8.64
     - 7.14
   * - 13
     - 8.45
     - 4.77
     - 6.58
     - 6.70
     - 10.01
     - 8.43
   * - 14
     - 9.91
     - 6.17
     - 7.84
     - 7.95
     - 11.59
     - 9.90
   * - 15
     - 11.66
     - 7.83
     - 9.29
     - 9.40
     - 13.52
     - 11.65

.. end of generated codes

Layout and logic
----------------

The transconductor, the quad, the loads and the gain DAC are drawn by one Magic script each
(pictures in doc/img/) and pass the kit's DRC deck and LVS. The sequencer is routed by the kit's
stock OpenROAD flow with TCK at 2 ns and a 5% derate, at 1.35 V and 125 C (slow) and at 1.65 V
and -40 C (fast).

.. generated areas

.. list-table:: Areas, clean-clone CI run of 2026-12-20 at commit 5ea4bf5
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - germ_gm
     - 2428
     - drawn layout
   * - germ_quad
     - 426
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

The plots are drawn by doc/plots.tcl (make plots) from the spec folder of the clean-clone CI run
of 2026-12-20 at commit 5ea4bf5, and the layouts by doc/layout_png.py (make pictures) from the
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
