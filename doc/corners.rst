Crossed corners
===============

These runs record the macro before its gain-setting currents followed the PTAT reference, and
they were not repeated after it. Slow devices with fast passives at 1.5 V and 85 C, which these
crossings did not try, read 5.82 dB at code 15 and became the fifth sign-off corner,
slow_hot_fast_passives. The rest of this page is the record as it was run.

The four sign-off corners of that time put slow devices with slow passives and fast with fast,
at the low supply when slow and the high supply when fast. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them, outside CI, with
`signoff sim bench/crossed.toml BENCH --corner CORNER` on 2026-12-20 at commit 1ccfaac, on the
core with the four drawn blocks extracted. The bias bench ran at the crossing's own supply and
temperature.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - VCC
     - Temperature
   * - slow_cold_high
     - ss MOS, wcs HBT
     - wcs
     - 1.6 V
     - 0 C
   * - fast_hot_low
     - ff MOS, bcs HBT
     - bcs
     - 1.5 V
     - 85 C
   * - fast_devices_slow_passives
     - ff MOS, bcs HBT
     - wcs
     - 1.5 V
     - 85 C
   * - slow_devices_fast_passives
     - ss MOS, wcs HBT
     - bcs
     - 1.6 V
     - 0 C

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - fast_devices_slow_passives
     - slow_devices_fast_passives
   * - transconductor, gm_block
     - gm_ms (at least 20)
     - 25.9
     - 27.5
     - 26.0
     - 26.9
   * - quad, quad_block
     - quad_rf_db (at least -3)
     - -1.27
     - -1.20
     - -1.13
     - -1.40
   * - loads, load_block
     - zif_ohm (at least 180)
     - 255
     - 248
     - 315
     - 199
   * - gain DAC, dac_block
     - range_db (at least 10)
     - 12.6
     - 13.1
     - 13.0
     - 12.3
   * - bias and balun, bias
     - vbc_max_v (at most 0.45), worst of 10 samples
     - 0.318
     - 0.231
     - 0.263
     - 0.302
   * - bias and balun, bias
     - balun_drop_mv
     - 94.3
     - 104
     - 132
     - 73.9
   * - replica loop, stab
     - pm_deg (at least 45)
     - 79.8
     - 78.7
     - 79.9
     - 78.5
   * - IF amplifier, ifpath
     - range_db (at least 10), worst of 10 samples
     - 12.3
     - 12.9
     - 12.5
     - 12.1
   * - IF amplifier, ifpath
     - step_min_db (at least 0.05), worst of 10 samples
     - 0.458
     - 0.466
     - 0.466
     - 0.450
   * - detector, det
     - step_mv (at least 40)
     - 98.7
     - 98.7
     - 107
     - 89.3

Nothing failed. Every block works at every crossing and meets its row. The one figure that
leaves its design target is the balun's DC drop, 132 mV with fast devices and slow passives
against the 100 mV that the plan set at slow_cold: the load resistors are at their highest there
and the tail at its highest current. A larger drop lowers the quad's bases, so the
transconductor's base-collector bias falls (0.263 V at worst), which is the safe direction.

The whole circuit's conversion at code 15 (the conv deck, without mismatch samples) was run at
each crossing as well, because the balun's drop and swing move the quad's switching.

.. list-table::
   :header-rows: 1

   * - conv figure (limit)
     - slow_cold_high
     - fast_hot_low
     - fast_devices_slow_passives
     - slow_devices_fast_passives
   * - cg_db (at least 6)
     - 10.70
     - 12.09
     - 13.58
     - 8.16
   * - lo_swing_mv, peak at the quad bases
     - 158
     - 197
     - 214
     - 142
   * - power_mw
     - 33.4
     - 32.9
     - 32.5
     - 33.6
   * - lo_leak_dbm (at most -25)
     - -99.9
     - -86.3
     - -84.5
     - -107.9

The lowest gain, 8.16 dB, is with slow devices and fast passives, where the balun's loads are
at their lowest and its swing falls to 142 mV, under the 150 mV that the plan aimed at. That is
still 2.2 dB over the specification's 6 dB and above the 7.74 dB of slow_hot at 1.5 V. None of
these crossings is a sign-off corner.
