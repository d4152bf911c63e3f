Drawn blocks
============

Four blocks are drawn, one Magic script each in layout/, and extracted for capacitance by
signoff. The other four leaves stay schematics. The HBTs, the rppd and the rhigh resistors are
the kit's KLayout PCells, read into Magic as they are, because Magic's own npn13G2 fails the kit's
DRC deck and its rppd and rhigh lack the EXTBlock layer. MOS devices, rsil resistors and MIM
capacitors come from Magic's generators.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
     - Ports
     - Row of its own configuration (extracted, worst of tt, slow_hot and fast_cold)
   * - germ_gm
     - 46.7 x 52.0
     - one HBT row, dummy Q1 QR Q2 dummy, mirrored about the replica; emitter resistors, clamps,
       base feeds and MIMs mirrored about the same line
     - emp, crep and emn on the top edge, rfp and rfn (bottom plates) on the bottom edge, vbase,
       enb, gfoot and rfoot on the left edge
     - gm_rf, 22.0 mS at slow_hot (at least 20 mS)
   * - germ_quad
     - 22.0 x 19.4
     - 2 x 2 common centroid, each emitter pair on a diagonal, collectors in one column each;
       the two emitter sinks mirrored about the centre line under the bottom row
     - emp and emn on the bottom edge, outp and outn on the top edge, lop, lon, en and gnd on
       the left edge, vcc on the right edge
     - quad_transfer, -1.82 dB at slow_hot (at least -3 dB)
   * - germ_load
     - 48.5 x 102.8
     - the two loads side by side, the MIMs outside them, the centre tap between them
     - outp, outn and ifcm on the bottom edge, vcc on the top edge
     - load_impedance, 199 ohm at fast_cold (at least 180 ohm)
   * - germ_dac
     - 83.3 x 65.7
     - each branch's two halves mirrored about the vertical centre line with its switch on the
       line, dummy strips at the outer edges
     - outp and outn on the top corners, code[3:0] and vcc on the bottom edge
     - dac_range, 11.5 dB at slow_hot (at least 10 dB)

The figures are from `signoff run` on each block's configuration on 2026-12-19, the quad's on
2026-12-20 after its emitter sinks were added. The blocks
stack as they sit in the signal path: the transconductor at the bottom, the quad above its top
edge, the loads above the quad, the shunt array beside the loads and the IF amplifier beyond it.
The wire loads between blocks in spice/germ_core.spice are estimated from those pin positions.

The transconductor's bias distribution (the reference mirrors, the replica's MOS loop stage and
its 1.4 pF compensation capacitor) moved into a leaf of its own, germ_bias, so that the drawn
block holds only the RF pair, its replica and what sits on their nodes. The loop capacitor alone
is larger than the pair, and none of the mirrors needs to sit beside the RF devices. germ_bias
also holds the park divider and the delay of the pairs' feet, including the 600 um foot switch of
the transconductor, and stays a schematic with estimated wire loads.
