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
quad's clamps open and two small sinks (about 25 uA) pull the quad's emitters off VCC. The
transconductor's foot closes once a sense of the reference current has passed about 60% of its
value, and it closes over a few nanoseconds, so the collectors have come down before the
transconductor conducts. The IF amplifier's and the detector's feet and the balun's tail follow
on a second sense, after their bases have settled. When EN falls, every foot opens at once and
the bases and emitters are parked only once their foot is open, on a park line that is always
up. No HBT exceeds 1.5 V collector-emitter on any edge of EN, whatever its timing, and at
power-up with EN tied to VCC the feet wait for the reference. The sequencer is reset while EN
is low.

The base-collector bias and the LO swing of this section are from the bias and conv benches of
the clean-clone CI run of 2026-12-20 at commit e09b199, and the currents and the balun's drop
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

EN may rise, fall or be tied to VCC at any time without harm to the analog core. Its one rule
is the sequencer's reset (doc/sequencer.rst): EN must be low once VCC is within 1.5 to 1.6 V,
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

.. list-table:: Electrical characteristics, clean-clone CI run of 2026-12-20 at commit e09b199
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
     - 7.73
     - 11.6
     - 13.8
     - dB
     - transistors
   * - Gain range, code 15 to code 0
     - IF path AC at 1 GHz, quad held switched
     - 11.7
     - 13.1
     - 13.8
     - dB
     - transistors
   * - Smallest gain step
     - neighbouring codes
     - 0.45
     - 0.473
     - 0.487
     - dB
     - transistors
   * - Gain compression
     - code 0, -30 to -14 dBm
     - 0.247
     - 0.476
     - 0.638
     - dB
     - transistors
   * - Input IP3, two tones
     - code 0, 94.0 and 94.1 GHz
     - -1.22
     - 0.293
     - 2.6
     - dBm
     - model
   * - Model against transistors
     - largest gain difference over the 16 codes
     - 0.257
     - 0.257
     - 0.313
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
     - -125
     - -90.8
     - -48.1
     - dBm
     - transistors
   * - Noise figure, single sideband (estimate)
     - code 15, quad at its crossing point
     - 15
     - 17.5
     - 20.8
     - dB
     - transistors, .noise
   * - Supply power
     - code 15, enabled
     - 24.9
     - 32.2
     - 37.5
     - mW
     - transistors
   * - Supply current, disabled
     - LO and RF applied
     - 69.6
     - 88.3
     - 119
     - uA
     - transistors
   * - Start-up time
     - EN rising to IF within 0.5 dB
     - 11.6
     - 14.3
     - 16.4
     - ns
     - transistors
   * - IF output common mode
     - code 15
     - 0.811
     - 1.03
     - 1.16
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
     - 0.321
     - 0.337
     - 0.368
     - V
     - transistors
   * - Largest HBT Vce, enabled
     - RF -14 dBm, codes 0 and 15
     - 1.16
     - 1.17
     - 1.21
     - V
     - transistors
   * - Largest HBT Vce, enable edge
     - RF -14 dBm, LO 0 dBm
     - 1.26
     - 1.38
     - 1.46
     - V
     - transistors
   * - Largest HBT Vbe, disabled
     - mean over LO periods
     - 0.0114
     - 0.014
     - 0.0158
     - V
     - transistors
   * - Bias loop phase margin
     - replica loop
     - 73.2
     - 78.1
     - 85.2
     - deg
     - transistors
   * - Reference current
     - PTAT output, enabled
     - 99.2
     - 100
     - 101
     - uA
     - transistors
   * - Reference start-up
     - VCC at 90% to within 1%, EN low
     - 782
     - 970
     - 1.07e+03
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
     - 73
     - 97.5
     - 110
     - mV
     - transistors
   * - Detector settling at TEST
     - to 1 mV
     - 1.55
     - 1.62
     - 1.65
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

.. list-table:: Conversion gain by code in sweep mode (dB), clean-clone CI run of 2026-12-20 at commit e09b199
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
     - model, tt
   * - 0
     - -1.21
     - -4.73
     - -3.02
     - -2.87
     - 0.27
     - -1.47
   * - 1
     - -0.82
     - -4.35
     - -2.60
     - -2.47
     - 0.64
     - -1.00
   * - 2
     - -0.38
     - -3.92
     - -2.14
     - -2.03
     - 1.08
     - -0.51
   * - 3
     - 0.12
     - -3.43
     - -1.64
     - -1.53
     - 1.59
     - 0.02
   * - 4
     - 0.65
     - -2.92
     - -1.12
     - -1.02
     - 2.12
     - 0.58
   * - 5
     - 1.24
     - -2.34
     - -0.54
     - -0.46
     - 2.72
     - 1.18
   * - 6
     - 1.86
     - -1.72
     - 0.07
     - 0.13
     - 3.35
     - 1.82
   * - 7
     - 2.55
     - -1.04
     - 0.73
     - 0.77
     - 4.06
     - 2.51
   * - 8
     - 3.28
     - -0.33
     - 1.43
     - 1.45
     - 4.80
     - 3.25
   * - 9
     - 4.10
     - 0.48
     - 2.21
     - 2.20
     - 5.65
     - 4.07
   * - 10
     - 4.99
     - 1.35
     - 3.04
     - 3.01
     - 6.57
     - 4.97
   * - 11
     - 5.99
     - 2.34
     - 3.97
     - 3.92
     - 7.61
     - 5.98
   * - 12
     - 7.10
     - 3.42
     - 4.99
     - 4.90
     - 8.77
     - 7.09
   * - 13
     - 8.39
     - 4.67
     - 6.14
     - 6.03
     - 10.14
     - 8.38
   * - 14
     - 9.86
     - 6.08
     - 7.41
     - 7.28
     - 11.72
     - 9.85
   * - 15
     - 11.61
     - 7.74
     - 8.86
     - 8.73
     - 13.66
     - 11.61

.. end of generated codes

Layout and logic
----------------

The transconductor, the quad, the loads and the gain DAC are drawn by one Magic script each
(pictures in doc/img/) and pass the kit's DRC deck and LVS. The sequencer is routed by the kit's
stock OpenROAD flow with TCK at 2 ns and a 5% derate, at 1.35 V and 125 C (slow) and at 1.65 V
and -40 C (fast).

.. generated areas

.. list-table:: Areas, clean-clone CI run of 2026-12-20 at commit e09b199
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

The plots are drawn by doc/plots.tcl (make plots) from the spec folder of the clean-clone CI run
of 2026-12-20 at commit e09b199, and the layouts by doc/layout_png.py (make pictures) from the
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
