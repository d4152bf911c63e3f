Gain lineup over corners
========================

Conversion gain at code 15 falls by 4.1 dB from tt to slow_hot, the thinnest corner. The table
splits that loss by stage. Every figure is from an extracted netlist of the drawn blocks, in the
sign-off run of 2026-12-19 for the whole circuit and in `signoff sim` runs of the blocks' own
configurations on the same day.

.. list-table::
   :header-rows: 1

   * - Stage
     - Figure and bench
     - tt
     - slow_hot
     - Change
   * - Transconductor at 94 GHz
     - gm_ms, the block bench of germ_gm
     - 27.5 mS
     - 22.0 mS
     - -2.0 dB
   * - Transconductor at 1 GHz
     - gm_1g_ms, the same bench
     - 27.9 mS
     - 22.6 mS
     - -1.8 dB
   * - IF path at 1 GHz, quad held switched, code 15
     - code 15 of ifpath_gain.txt, the ifpath bench (transconductor at 1 GHz, quad, loads, shunt
       array and IF amplifier)
     - 16.81 dB
     - 14.98 dB
     - -1.8 dB
   * - Quad, RF current to the loads
     - quad_rf_db, the block bench of germ_quad
     - -1.16 dB
     - -1.75 dB
     - -0.6 dB
   * - LO swing at the quad bases
     - lo_swing_mv, the conv bench
     - 175 mV
     - 153 mV
     -
   * - Whole circuit
     - cg_db, the conv bench
     - 11.82 dB
     - 7.74 dB
     - -4.1 dB

RF. The transconductor loses 2.0 dB, nearly all of it in its low-frequency transconductance
(1.8 dB), which follows its current density and temperature through the 10 ohm emitter resistors.
Only 0.14 dB more is lost at 94 GHz.

IF. The IF path loses 1.8 dB at 1 GHz, the same as the transconductor alone at 1 GHz, so the quad
held switched, the loads, the shunt array and the IF amplifier together hold their gain to within
0.1 dB. The IF pair's current comes from a replica, and the loads and emitter resistors are of
one material.

Mixing. The remaining 2.1 dB is the switching at 94 GHz and the input match. The quad's own RF
transfer loses 0.6 dB, and the LO swing at the quad bases falls from 175 to 153 mV, which leaves
the quad switching more softly. The input match outside the core is not separated from this
share.
