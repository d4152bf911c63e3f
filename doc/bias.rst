Bias
====

The currents that set the conversion gain rise with absolute temperature. A PTAT reference,
germ_ptat, sinks 100 uA at 27 C and typical process from pref, the gate line of the bias cell's
PMOS mirrors, and every mirror on that line copies it: the transconductor's replica (13 units,
0.65 mA), the balun's reference (5 units, 250 uA, mirrored 57 fingers to 2 into its 7.2 mA
tail), the IF amplifier's replica (9.5 units, 0.48 mA), the detector (50 uA), the reference of
the replica collector's cascode (50 uA) and the sink that sets the replica collector's level
(50 uA).
gm = I/VT then holds over temperature, where a fixed current lost about 1.5 dB a stage from 27
to 85 C.

The reference is a self-biased loop. Two NMOS in weak inversion, M1 and M2, run at current
densities 16 to 1 apart, and the difference of their gate-source voltages, n VT ln 16 (about
83 mV at 27 C), lies across R2, an rppd resistor, whose temperature coefficient is 170 ppm/K.
The current is therefore proportional to T over R2. Cascodes hold M1, M2 and the output's
devices at equal drain voltages. The output is a 4 to 1 copy of a second branch of the loop,
with 0.23 V across its source resistor, so the 100 uA output does not load the core's large
gates. germ_ptat and the replica loop of the transconductor are the macro's only self-biased
blocks, and germ_ptat is the only one that needs a start-up circuit. The reference and its
output run whenever VCC is present, because its weak-inversion gates (about 12 pF) take close
to a microsecond to settle, and pref is held at its level while EN is low so that every feed is
right the moment EN rises. EN cuts the two large feeds (the transconductor's replica and the IF
amplifier's replica) with wide PMOS switches in their drains, which drop under 5 mV. The
balun's, the detector's, the cascode reference's and the collector-level sink's feeds run into
the shunts that hold their blocks off. The standby current is given in the datasheet.

Mirrors
-------

The PMOS reference sits at the drain voltage of the IF replica's feed. A cascode under the
reference diode takes its gate from a follower on the IF replica's collector, biased by IREF,
so the reference and the IF feed see the same source-drain voltage at every corner and supply.
The transconductor replica's feed has a cascode on the same gate line, so it sits at that
voltage too. The balun's reference diode and its tail run at 0.26 um, where the tail's lower
drain voltage costs a few percent at the cold corners. A buffered loop that held the two at
equal drain voltage (an HBT on the reference's drain and a follower on the tail's gate) came
within 2.1% of the law at three corners and 5.9% at slow_cold, but overshot at turn-on and put
the balun at 1.5 V collector-emitter on the edges of EN, so it was left out (doc/failures.rst).

The replica collector's level follows the pair's. The pair's collector sits one base-emitter
voltage under the quad's base, whose level is VCC less the balun's tail current times its rsil
loads. A PTAT sink, copied from pref, draws 50 uA through an rsil resistor (RQ) and a short rppd
resistor (RQT) from VCC, and QD and the cascode's gate diode carry that level down to the
replica's collector, so both collectors follow the same current times rsil and the replica sees
the pair's own base-collector bias. The sinks are held off while EN is low, so QD's base clamp
carries no current.

Law and budgets
---------------

The law is I(T, corner) = I(27 C, tt) x (T / 300.15 K) x R2(27 C, tt) / R2(T, corner). The table
gives the reference's own current and each gain-setting current at the five sign-off corners,
each at its own supply and temperature, with its error against the law and against the
reference's own ratio to its typical value. All figures are from one set of operating points,
`signoff sim signoff/germ.toml bias --corner CORNER --samples 0 --at vdd=V --at temp=T`, run on
2026-12-20 on the cells of commit 5abefeb, on the core with the four drawn blocks extracted
(transistors). The balun's drop is one side's DC drop from VCC, the quad's base level.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
   * - Supply and temperature
     - 1.55 V, 27 C
     - 1.5 V, 0 C
     - 1.5 V, 85 C
     - 1.5 V, 85 C
     - 1.6 V, 0 C
   * - PTAT law, T/R2 against tt
     - 1.000
     - 0.831
     - 1.073
     - 1.311
     - 1.016
   * - PTAT output (uA)
     - 100.24
     - 82.22 (-1.3%)
     - 106.36 (-1.1%)
     - 131.92 (+0.4%)
     - 102.92 (+1.1%)
   * - Transconductor pair (mA)
     - 3.867
     - 3.149 (-2.0%, -0.7%)
     - 3.974 (-4.2%, -3.2%)
     - 4.861 (-4.1%, -4.5%)
     - 4.027 (+2.5%, +1.4%)
   * - Balun tail (mA)
     - 7.187
     - 5.540 (-7.2%, -6.0%)
     - 7.644 (-0.9%, +0.2%)
     - 9.822 (+4.3%, +3.9%)
     - 7.620 (+4.4%, +3.3%)
   * - IF pair (mA)
     - 7.512
     - 6.104 (-2.2%, -0.9%)
     - 7.643 (-5.2%, -4.1%)
     - 9.657 (-1.9%, -2.3%)
     - 7.814 (+2.4%, +1.3%)
   * - Balun load drop (mV)
     - 107
     - 85
     - 151
     - 152
     - 92
   * - Transconductor Vbc, pair and replica (mV)
     - 265, 267
     - 339, 343
     - 293, 293
     - 316, 316
     - 225, 229
   * - Supply (mA)
     - 20.78
     - 16.61
     - 21.56
     - 27.26
     - 21.82

The first percentage is against the law, the second against the reference's own ratio. The
transconductor pair, the balun tail and the IF pair miss the 2% of the law at several corners.
The largest remaining causes are the base currents that the replicas lose to their pairs, since
beta falls at the hot wcs corners (in the runs that tried the mirrors, the IF replica received
94.5% of its feed at slow_hot against 97.7% at tt), the PMOS reference and the IF feed running
at the edge of saturation at the hot corners, and the balun's short-channel tail. Before this change the errors against the law were
-2.6 to +3.0% for the transconductor, -8.5 to +6.4% for the balun's tail and -9.7 to +4.2% for
the IF pair. The miss stands in signoff/pending with these figures.

The pair's and the replica's base-collector bias agree within 4.0 mV at every corner at its own
supply and temperature, and within 4.5 mV in the bias bench's own runs at 1.5 V and 0 C (vbc_pair_v
and vbc_replica_v). The 22 mV of the earlier cut at slow_cold is gone.

The reference draws 155.7 uA at tt with its output on (its own budget is 160 uA, a row of the
project's own), and it runs while the macro is disabled. It sits in the supply power of the
power_tt row. Its error budget is a sigma of 1% of its output over mismatch, held by the row
ptat_mismatch on the 10 fixed-seed samples of the ptat bench. The loop's largest gain, which
must stay under 1 at every frequency, is held under -6 dB by the row ptat_loop_gain. Its
start-up at power-up is read in the enable bench, whose supply rises from 0 with EN tied to VCC,
and held under 1.5 us by the row ptat_start. Until the reference has started, the pairs' feet
stay open (doc/datasheet.rst, enable), so EN needs no timing after power-up.
