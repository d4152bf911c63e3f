Gain lineup over corners
========================

Conversion gain at code 15 falls by 3.9 dB from tt to slow_cold, which has been the thinnest
corner since the gain-setting currents follow the PTAT reference. The whole-circuit figures
below are from the clean-clone CI run of 2026-12-20 at commit e09b199, on the core with the
four drawn blocks extracted. The currents are those that doc/bias.rst gave at that commit,
before the mirror cascodes; doc/bias.rst now gives those of the present cells, within 0.4% at
tt. In the clean-clone CI run of commit 5ea4bf5 the conversion gain at code 15 reads 11.66,
7.80, 9.10, 9.21 and 13.62 dB at the five corners, so slow_cold is still the thinnest, 1.80 dB
over the limit.

.. list-table::
   :header-rows: 1

   * - Figure and bench
     - tt
     - slow_cold
     - slow_hot
     - slow_hot_fast_passives
     - fast_cold
   * - Conversion gain at code 15 (dB), cg_db of conv
     - 11.63
     - 7.73
     - 8.70
     - 8.55
     - 13.75
   * - LO swing at the quad bases (mV), lo_swing_mv of conv
     - 200
     - 155
     - 180
     - 181
     - 212
   * - IF path at 1 GHz, quad held switched, code 15 (dB), ifpath
     - 16.03
     - 14.40
     - 14.85
     - 14.13
     - 16.88
   * - Transconductor pair (mA), doc/bias.rst
     - 3.85
     - 3.12
     - 3.97
     - 4.91
     - 4.03
   * - Balun tail (mA), doc/bias.rst
     - 7.18
     - 5.51
     - 7.16
     - 8.59
     - 7.76

The next table splits the loss from tt to slow_cold by stage. The transconductor and the quad
are also given alone, extracted, at the fixed bias of their own benches (about 2.4 mA a side),
from `signoff sim bench/crossed.toml gm_block` and `quad_block` runs at tt and slow_cold on
2026-12-20, so that the process and temperature are seen apart from the current law.

.. list-table::
   :header-rows: 1

   * - Stage
     - Figure and bench
     - tt
     - slow_cold
     - Change
   * - Transconductor at 94 GHz, fixed bias
     - gm_ms, gm_block
     - 27.5 mS
     - 25.9 mS
     - -0.5 dB
   * - Transconductor at 1 GHz, fixed bias
     - gm_1g_ms, gm_block
     - 27.9 mS
     - 26.5 mS
     - -0.4 dB
   * - IF path at 1 GHz, code 15
     - ifpath
     - 16.03 dB
     - 14.40 dB
     - -1.6 dB
   * - Quad, RF current to the loads, fixed bias
     - quad_rf_db, quad_block
     - -1.16 dB
     - -1.28 dB
     - -0.1 dB
   * - LO swing at the quad bases
     - lo_swing_mv, conv
     - 200 mV
     - 155 mV
     -
   * - Whole circuit
     - cg_db, conv
     - 11.63 dB
     - 7.73 dB
     - -3.9 dB

IF path. The IF path loses 1.6 dB. The transconductor alone at a fixed current loses 0.4 dB at
1 GHz, so most of the loss comes from the currents. In both stages that carry the gain at
1 GHz, the transconductor and the IF pair, the current at slow_cold is about 0.81 of its tt
value, while VT is 0.91 of its own, so gm = I/VT of an undegenerated device would fall by about
1 dB a stage. The transconductor's emitter resistors take part of that loss away.

Mixing. The remaining 2.3 dB is the switching at 94 GHz and the input match. The quad alone
loses 0.1 dB. The balun's tail runs at 5.51 mA against 7.18 mA at tt, so the LO swing at the
quad bases falls from 200 to 155 mV, 5 mV over the 150 mV that the plan asks, and the quad
switches more softly. That is the largest share of the loss at this corner.

Hot corners. The law raises the currents to 1.07 and 1.31 of their tt values at slow_hot and
slow_hot_fast_passives, which holds the gain there at 8.70 and 8.55 dB. With every current fixed
by IREF these corners read 7.74 dB (sign-off run of 2026-12-20 at commit 720c765) and 5.82 dB
(the failure notes), and slow_hot was then the thinnest corner. The worst corner now has 1.73 dB
over the specification's 6 dB, against the 1.5 dB that the design aims at.
