Bias
====

The currents that set the conversion gain rise with absolute temperature. A PTAT reference,
germ_ptat, sinks 100 uA at 27 C and typical process from pref, the gate line of the bias cell's
PMOS mirrors, and every mirror on that line copies it: the transconductor's replica (13 units,
0.65 mA), the balun's reference (5 units, 250 uA, mirrored 30 to 1 into its 7.5 mA tail), the IF
amplifier's replica (10 units, 0.5 mA), the detector (50 uA) and the reference of the replica
collector's cascode (50 uA). gm = I/VT then holds over temperature, where a fixed current lost
about 1.5 dB a stage from 27 to 85 C. IREF still sets the replica collector's level, through
the drop of 50 uA across 2.1 kohm and the base-emitter voltage of QD, and is shunted to GND
while EN is low.

The reference is a self-biased loop. Two NMOS in weak inversion, M1 and M2, run at current
densities 16 to 1 apart, and the difference of their gate-source voltages, n VT ln 16 (about
83 mV at 27 C), lies across R2, an rppd resistor, whose temperature coefficient is 170 ppm/K.
The current is therefore proportional to T over R2. Cascodes hold M1, M2 and the output's
devices at equal drain voltages. The output is a 4 to 1 copy of a second branch of the loop,
with 0.23 V across its source resistor, so the 100 uA output does not load the core's large
gates. germ_ptat and the replica loop of the transconductor are the macro's only self-biased
blocks, and germ_ptat is the only one that needs a start-up circuit. Its core runs whenever VCC
is present, because its weak-inversion gates (about 12 pF) take close to a microsecond to
settle. EN only switches its output, which reaches its final current within 1% in under 1 ns.

Law and budgets
---------------

The law is I(T, corner) = I(27 C, tt) x (T / 300.15 K) x R2(27 C, tt) / R2(T, corner). The table
gives the reference's own current and each gain-setting current with its I R product at the
five sign-off corners, each at its own supply and temperature. The PTAT figures are from the
ptat bench (block alone), the rest from operating points of the conv deck with the LO idle,
on the core with the four drawn blocks extracted. The drops are one side's DC drop from VCC:
the balun's load (the quad's base level), the quad's load and the IF amplifier's load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
   * - PTAT law, T/R2 against tt
     - 1.000
     - 0.831
     - 1.073
     - 1.311
     - 1.016
   * - PTAT output (uA)
     - 100.1
     - 82.1
     - 106.2
     - 131.6
     - 102.8
   * - Transconductor pair (mA)
     - 3.85
     - 3.12
     - 3.97
     - 4.91
     - 4.03
   * - Quad load drop (mV)
     - 269
     - 226
     - 372
     - 348
     - 222
   * - Balun tail (mA)
     - 7.18
     - 5.51
     - 7.16
     - 8.59
     - 7.76
   * - Balun load drop (mV)
     - 113
     - 90
     - 156
     - 147
     - 96
   * - IF pair (mA)
     - 7.50
     - 6.09
     - 7.34
     - 8.89
     - 7.94
   * - IF load drop (mV)
     - 524
     - 443
     - 688
     - 632
     - 438
   * - Supply (mA)
     - 20.53
     - 16.37
     - 20.53
     - 24.87
     - 21.83

With every current fixed by IREF, the same operating points gave a transconductor pair of 4.81,
4.61, 4.56, 4.59 and 5.04 mA, a balun tail of 6.35, 5.76, 5.90, 5.87 and 6.86 mA and an IF pair
of 7.77, 7.20, 6.88, 7.00 and 8.50 mA. The gain-setting currents follow the law less closely at
the hot corners than the reference does. The IF replica's PMOS mirror sits near the edge of
saturation there (0.36 V across it, with the replica's collector at 1.14 V), and the balun's tail
device has less drain voltage. The balun's drop at slow_cold, where the quad's base level and the
transconductor's base-collector bias are set, stays under the 100 mV of the plan.

The reference draws 155.6 uA at tt with its output on (its own budget is 160 uA, a row of the
project's own), 55.5 uA of it in the core, which also runs while the macro is disabled. It sits
in the supply power of the power_tt row. Its error budget is a sigma of 1% of its output over
mismatch, held by the row ptat_mismatch on the 10 fixed-seed samples of the ptat bench. The
loop's largest gain, which must stay under 1 at every frequency, is held under -6 dB by the row
ptat_loop_gain. Its start-up at power-up is read in the enable bench, whose supply rises from 0
with EN low, and held under 1.5 us by the row ptat_start. The datasheet's rule keeps EN low for
2 us after VCC is in range.
