Mixer model
===========

model/germ_mix.va is the behavioural model of the mixer for records too long for the
transistors. It reads

   IF = G(code) (x - 4 x^3 / (3 A^2)) s(lo)

where x is the RF voltage at a matched 50 ohm input, A the two-tone input intercept amplitude at
that port, s a unit switching function of the LO (tanh(V(lo)/vs), vs = 10 mV) and G the
conversion gain of the code. For two equal tones of amplitude X the cubic gives third-order
products of X^3/A^2, so the intercept is exactly A. The output is a Norton source of 50 ohm from
each of IFP and IFN to ground, scaled so that a hard-switched LO puts G times the available RF
power into a 100 ohm load. Beyond half the intercept amplitude the cubic would turn back, so its
output is held at its peak there.

.. list-table::
   :header-rows: 1

   * - Pin or parameter
     - Meaning
   * - rf, lo
     - RF and LO inputs, 50 ohm to gnd
   * - ifp, ifn
     - IF output
   * - code3 to code0
     - gain code as pin voltages, each bit decoded as 0.5 (1 + tanh((V - vdd/2)/vt))
   * - gain0_db to gain15_db
     - conversion gain in dB at each code, IF power into 100 ohm over available RF power
   * - iip3_dbm
     - input intercept in dBm of available power a tone
   * - vdd, vt, vs
     - logic supply (1.5 V), width of the code decode (20 mV), width of the LO switch (10 mV)

The sixteen gains are weighted by the products of the decoded bits, so the gain is exactly
gainN_db at logic levels and moves smoothly between codes when the code pins step. The products
are written out in full because OpenVAF returned a wrong result when two calls of one analog
function were the arguments of a third. The model uses no event, so it compiles with OpenVAF.

Parameters
----------

The model bench (bench/model.tcl) and the sweep bench (bench/sweep.tcl) take the parameters at
the corner being judged, from three runs of the transistors:

1. the IF path's AC response at 1 GHz at every code with the quad held switched (the ifpath
   deck), which gives the shape of G against the code;
2. one whole-circuit conversion at code 15 (the conv deck), to which that shape is moved;
3. a two-tone run of the transconductor at 94.0 and 94.1 GHz, -20 dBm a tone from 50 ohm
   through the RF network, with its bias block and with the quad held switched by a DC offset
   into its loads (bench/gm_two_tone.spice). Its third-order products at 93.9 and 94.2 GHz,
   read at the loads over 10 ns, give A referred to the power available at the RF port.

The model bench then runs the model alone at code 0 with two tones 30 dB under A and prints
iip3_dbm with the parameters it used (conversion_db, gm_iip3_dbm, gain0_db to gain15_db). The
tanh switch has harmonics far above the carriers, so the model decks run at 0.1 ps and are
resampled at 0.4 ps: at 0.5 ps a high LO harmonic folds onto the IF bins and the intercept
read 1.7 dB low.

Intercept against the transistors
---------------------------------

The model bench's figures below are from the clean-clone CI run of 2026-12-20 at commit
e09b199, and the whole core's at -20 dBm a tone from make two_tone at tt at the same commit
(bench/two_tone.spice through bench/longer.toml, not part of CI), which runs the whole core at
code 0 with two tones. The rows marked "fixed bias" are from runs at tt at commit 720c765,
before the gain-setting currents followed the PTAT reference: make two_tone and scratch runs of
the transconductor deck. They were not repeated. All are on the core with the four drawn blocks
extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - Tones
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
   * - model bench, model at code 0 (iip3_dbm)
     - A - 30 dB
     - 0.29 dBm
     - 0.32 dBm
     - 1.94 dBm
     - 2.60 dBm
     - -1.22 dBm
   * - transconductor, quad held switched (gm_iip3_dbm, the model's A)
     - -20 dBm
     - 0.31 dBm
     - 0.33 dBm
     - 1.96 dBm
     - 2.62 dBm
     - -1.20 dBm
   * - whole core at code 0
     - -20 dBm
     - -2.37 dBm
     -
     -
     -
     -
   * - fixed bias: transconductor, quad held switched
     - -20 dBm
     - 0.78 dBm
     -
     -
     -
     -
   * - fixed bias: transconductor, quad switched by the balun and the LO
     - -20 dBm
     - -0.56 dBm
     -
     -
     -
     -
   * - fixed bias: whole core at code 0
     - -20 dBm
     - -1.79 dBm
     -
     -
     -
     -
   * - fixed bias: whole core at code 0
     - -30 dBm
     - -5.16 dBm, set by the simulation's floor
     -
     -
     -
     -

With the fixed bias, the transconductor run read 1.24 dBm at -15 dBm a tone and 1.47 dBm at
-25 dBm a tone at tt, so its own reading moves by about 0.7 dB with the drive.

The transconductor's intercept barely depends on its emitter resistors: drawn four times
smaller, with the replica's scaled alike, it moved by 0.7 dB, and a quad base level 0.1 V lower
(0.1 V more base-collector bias) moved it by 0.2 dB. It does fall with the current, by 2.8 dB
at a third of the current and by 13 dB at about a tenth, which the planted fault uses.

With the quad switched by the LO instead of held, the transconductor's collectors move at twice
the LO frequency with the quad's emitters, and its intercept is lower. The whole core reads
-2.37 dBm, so the model's intercept is 2.7 dB optimistic against the transistors at tt (2.6 dB
with the fixed bias). The transistors still meet the specification's -8 dBm with 5.6 dB to
spare, and the record
above is kept so that the gap is seen. Taking A from a run with the balun and the LO would close
most of the gap, but that run costs as much time a nanosecond as the whole core (4.8 min alone
for 13 ns against 1.2 min with the quad held), and the model and sweep benches would run it at
every corner.

The products of a two-tone run have a floor in the simulation. At the quad's loads, the
third-order products fell 13.5 dB for 5 dB less drive between -20 and -25 dBm a tone, close to
the 15 dB of a cubic, but only 7.8 dB between -25 and -30 dBm, where they sat near -88 dBm. The
intercept read at -30 dBm a tone (-4.8 dBm on that run, -5.2 dBm on the whole core) is therefore
set by the floor, not by the circuit, and the transistor runs use -20 dBm.
