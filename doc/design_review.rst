Design review
=============

The plan was reviewed twice before design work, each time with only the specification and the
plan to hand, and again after the macro was built. Each finding below is a failing case worked by hand through the plan. The last
column names the bench or test that shows the fix, and says plainly where nothing covers it yet.
The transconductor, the quad, the loads and the shunt array are now drawn, and every bench
simulates their extracted netlists with the other blocks as schematics. The model, the
sequencer and its flow are built, and the sweep bench runs the whole circuit with the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A balun with 60 mV of DC drop swings about 100 mV at 93 GHz, and a larger load takes the
       transconductor's base-collector bias over 0.45 V at slow_cold.
     - high
     - Transconductor and quad at Nx = 3, balun drop near 90 mV with 30 ohm loads, at least
       150 mV at the quad bases, 1.5 dB of soft switching in the lineup.
     - bias (vbc_max_v at 1.5 V, 0 C), conv (cg_db, and lo_swing_mv at the quad bases)
   * - DR2
     - An HBT beta helper puts the replica collector near 1.7 V, above the supply.
     - high
     - An NMOS common-gate device holds the replica collector near 0.5 V, the IREF pin sits
       near 0.65 V, and this loop is the one judged for stability.
     - stab (pm_deg), bias (iref_v)
   * - DR3
     - A model cubic written as x - x^3/(3 X3^2) reads its intercept 6 dB high.
     - high
     - The model uses x - 4 x^3/(3 A^2), whose intercept is exactly A.
     - tests/model.test (a model loaded with a known intercept reads it back within 0.1 dB
       in a two-tone run), and the model bench (iip3_dbm against gm_iip3_dbm)
   * - DR4
     - Two tones 100 MHz apart put their products between the bins of a 1 ns window.
     - medium
     - Two-tone runs use a 10 ns window.
     - test iftone-iip3 cases (two tones and third-order products at known levels, 10 ns)
   * - DR5
     - Sixteen codes at 1.5 ns need TCK above its rating and above the period the flow signs off.
     - medium
     - The sweep runs at TCK = 2 ns with the frame shifted in while the LO is off.
     - sweep (steps and cg_error_db, TCK at 2 ns, 20 ps steps until the LO starts), flow
       (setup_slack_ns and hold_slack_ns at 2 ns with a 5% derate)
   * - DR6
     - An NMOS clamp with its gate at VCC can't pull the quad bases, which sit near VCC, onto
       their emitters.
     - high
     - PMOS clamps on the quad (gate at EN) and NMOS clamps where bases sit near ground. The
       balun bases are pulled to ground when disabled.
     - off (vbe_max_v)
   * - DR7
     - With the bias cut, the bench's 100 uA drives the IREF pin up to the source's compliance.
     - medium
     - EN low shunts IREF to ground through an NMOS sized for under 20 mV at 100 uA.
     - off (iref_v)
   * - DR8
     - A disabled channel still sees the LO, whose swing across an open junction leaves a
       rectified DC that a static check misses.
     - medium
     - The off bench applies the LO and RF and takes the mean Vbe of every HBT over whole LO
       periods.
     - off (vbe_max_v)
   * - DR9
     - 2 pF on TEST behind the mux takes about 10 ns to settle to 1 mV.
     - medium
     - The detector is buffered, the mux is sized for 1 mV within 4 ns, and each LO level is
       held for 6 ns.
     - det (step_mv and settle_ns)
   * - DR10
     - The benches, mismatch runs and fault reruns add to about 180 CPU minutes.
     - high
     - The sweep is its own bench, Vbc mismatch uses an operating point, decks save only the
       nodes they measure, and cpu.rst keeps a ledger.
     - cpu.rst, and the time of the CI run
   * - R2-1
     - With EN tied high and TCK stopped, VCC ramps up, the asynchronous reset never acts, and
       the sequencer can wake in sweep or hold mode with a random counter, ignoring G.
     - high
     - EN must be held low from power-up until VCC is within 1.5 to 1.6 V, for at least 4 TCK
       periods or 10 ns, whichever is longer. The extender drives EN from its own power-good
       signal. The rule goes into the sequencer's description and the datasheet.
     - seq (the reset test starts with every input unknown and counts unknown outputs after EN
       low, reset_unknowns), and the sweep bench, which holds EN low for its first 10 ns.
       doc/sequencer.rst and the datasheet give the rule.
   * - R2-2
     - The frame does not state TDI's idle level, the start bit's value or what the parity
       covers, so a UART-style tester and a shift-register design can drop each other's frames.
     - medium
     - TDI idles low, the start bit is 1, and even parity covers mode, sel and the parity bit
       itself, not the start bit.
     - seq (directed cases for bad parity, a line idling high and UART-style bytes against the
       testbench's own model), and doc/sequencer.rst, which states what such lines land

The first cut of the core was then read at its netlists, benches and sign-off run, and the
failing cases below were confirmed with single-corner runs of the schematic at typical. They
were fixed before the blocks they touch were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - C1
     - Disabled, with the LO at 0 dBm and the RF at -14 dBm, the NMOS clamps on lo, on the
       detector base and on the transconductor bases see up to 1.95 V from gate to channel at
       1.6 V, over the 1.65 V that thin oxide is characterised to.
     - high
     - The three clamps are thick-oxide NMOS. The quad's PMOS clamps stay thin, with their
       channels near VCC.
     - off and large (gate_thin_max_v held to 1.65 V and gate_thick_max_v to 3.3 V by the
       project's rows oxide_thin_disabled, oxide_thin_enabled and oxide_thick_disabled). No
       bench reads the oxide across the enable edge.
   * - C2
     - When EN rises at 1.6 V, the transconductor reaches 1.745 V Vce and the IF pair sits at
       1.6 V for 8.5 ns, because every collector rests at VCC while the bias comes up.
     - high
     - While disabled, emitter networks and base biases are parked near 0.55 V. The pairs'
       emitters return to ground through foot switches that close after the bias has settled,
       the transconductor's first, with the quad's clamps released at the same time. The replicas
       have their own scaled feet that close with EN.
     - enable (vce_max_v, locked row vce_enable_edge, and settle_ns)
   * - C3
     - The replica's collector sits about 0.1 V under the pair's, so it runs at 0.455 V of
       base-collector bias, and 8 of 10 mismatch samples exceed 0.45 V, unseen by a bench that
       lists only the pair.
     - high
     - The replica's cascode takes its reference from a copy of the quad's base level less one
       base-emitter voltage, so the replica's collector follows the pair's.
     - bias (vbc_max_v over the pair and the replica, and its mismatch row; vbc_pair_v and
       vbc_replica_v printed)
   * - C4
     - The balun's 6 mA tail is mirrored 120 to 1 from one minimum-length device, and over 10
       seeds the tail spreads from 5.44 to 6.79 mA and the conversion gain by 1.4 dB.
     - medium
     - Reference and tail are built from the same 5 um by 0.26 um fingers, 2 and 52 of them.
     - bias mismatch run (balun_drop_mv and supply_ma printed). The layout does not interleave
       the tail, because the balun is not drawn.
   * - C5
     - The range, the smallest step, the largest Vce, the mean Vbe and the detector step are
       computed in the decks with no tests, from HBT lists typed by hand.
     - medium
     - meas/codes.tcl, meas/devices.tcl and meas/levels.tcl read what the decks write, with
       tcltest tests, and bench/hbt.txt lists every HBT once.
     - tests (codes, devices and netlists, the last failing when any npn13G2 of the built
       netlists is missing from the list)
   * - C6
     - Conversion gain at slow_hot is 7.3 dB against 6 dB on the schematic, before any layout.
     - medium
     - The drawn transconductor cost 2.6 dB at first. The RF match outside the core was tuned
       to the drawn core's input and the IF pair runs at 4 mA a side.
     - conv (cg_code15) on the extracted core
   * - C7
     - No bench prints the supply current while disabled, and the resistor model's vmax
       warnings are not explained.
     - low
     - The off bench prints supply_off_ua from its transient. The warnings are the model's
       default operating limits reached at solver trial points (failure notes).
     - off (supply_off_ua)

The built macro was read again at its netlists, layout scripts, benches and documents, with
single-corner runs on the landed project, and the plan was changed and read once more by
arithmetic. The findings and their fixes are below. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Slow devices with fast passives at 1.5 V and 85 C give 5.82 dB at code 15 and 142 mV of
       LO swing, because every current came from IREF while gm = I/VT falls with temperature.
     - high
     - The transconductor's replica, the balun's tail and the IF amplifier's replica copy a PTAT
       reference over rppd (germ_ptat), with the transconductor at 0.8 and the balun at 1.15 of
       their former currents at tt, so the supply current holds. The reference runs while VCC
       is present because its start-up takes about 1 us.
     - conv (cg_code15 at the fifth corner, lo_swing_mv), ptat (ptat_mismatch, ptat_current),
       ptat_loop (ptat_loop_gain), enable (ptat_start), doc/bias.rst and doc/lineup.rst
   * - D2
     - Drawn wires carry more current than the kit allows (the transconductor's foot line 8 mA/um
       of Metal2 from one end).
     - high
     - Not repaired here. The wires and resistors of the drawn blocks are sized by current
       in the work that draws the LO balun.
     - nothing yet (signoff/pending, current_density)
   * - D3
     - Conversion gain and supply power over mismatch had no row, and the IF chain's current
       passed through four small mirrors.
     - medium
     - The IF replica is fed through one mirror of ten units from the PMOS reference. Larger
       units were tried and undone, because their gate area slowed the bias past the feet. The
       transconductor pair's own spread comes from its HBTs and remains the largest share.
     - conv (cg_code15_mismatch, power_tt_mismatch), failure notes (spread before and after)
   * - D4
     - The noise-figure estimate took the source's noise at the simulation temperature, 0.9 dB
       low at 85 C.
     - medium
     - The source's own noise is removed at the simulation temperature and the rest referred
       to 290 K.
     - tests/nfest.test (10 log 14 at 85 C and at 17 C), noise
   * - D5
     - The balun's thin-oxide clamp between vbb and its tail was missing from the MOS list, and
       no test held the lists to the netlists.
     - medium
     - The clamp and the balun's tail device are listed, and the netlist test walks every MOS
       below the core and fails on one with a terminal on an LO or RF net that is not listed.
     - tests/netlists.test (mos-list cases, and a list without the clamp is caught)
   * - D6
     - The command benches' inner runs refused only four kinds of log line, so a deck with an
       undefined parameter or a dropped line ran on.
     - medium
     - runs::ngspice refuses every kind of line that voids a plain deck, also when ngspice
       exits 0.
     - tests/runs.test (a deck for each kind, and a clean deck that passes)
   * - D7
     - `make conv` stopped on a fresh clone with no layouts, and ran the mismatch samples.
     - medium
     - The target builds the layouts and passes --samples 0.
     - `make conv` on a fresh clone with an empty HOME (README)
   * - D8
     - The lop and lon wire load was counted twice, two comments were false, the code tests
       never put the smallest step at either end, and the CI time row miscounted the sweep.
     - low
     - The balun schematic lost its copy of the load, the comments say what happens, codes
       tests 1.7 and 1.8 put the smallest step at 0 to 1 and 14 to 15, and the row was rewritten.
     - tests/codes.test, signoff/pending
   * - E1
     - A 1/R bias law keeps 0.98 of the current at the fifth corner and takes slow_hot to about
       4.7 dB.
     - high
     - PTAT over rppd, tabulated with each current's I R product at the five corners. The
       swing at slow_cold was kept by raising the balun's tail at tt.
     - doc/bias.rst, conv (cg_code15 and lo_swing_mv at all five corners)
   * - E2
     - The plan budgeted 17 mA against 21.4 mA built, with 0.9 mW of margin on the worst sample.
     - high
     - The budget is restated from the built figures, the IF chain's mirrors were shortened
       first, and the reference has its own budget (160 uA at tt) and a sigma under 1%.
     - power_tt, power_tt_mismatch, ptat_current, ptat_mismatch
   * - E3
     - Resistor contacts carry more than 0.3 mA each (the balun loads 3.25 mA through 6).
     - medium
     - Not repaired here; sized with the drawn wires in the work that draws the balun.
     - nothing yet (signoff/pending, current_density)
   * - F1
     - On the edges of EN the transconductor reached 1.457 V at fast_cold on the rise, the IF
       pair 1.586 V on the fall with the LO and RF running, and the transconductor 1.685 V at
       power-up with EN tied to VCC, because its feet closed on RC delays before the bias had
       arrived and its collectors rested at VCC.
     - high
     - The reference's output stays on and pref is held while disabled. The transconductor's
       foot closes on a sense of the reference's current, slowly, after sinks on the quad's
       emitters have pulled its collectors off VCC. The IF and detector feet close on their own
       sense after the first. On the fall the feet open at once and the bases and emitters are
       parked only once each foot is open, on a park line that is always up.
     - enable (vce_max_v over a power-up with EN tied to VCC, a rise after 1.5 us low, a fall
       with the LO and RF running and a rise 10 ns later, at every corner)
   * - F2
     - The IF pair's PMOS feed ran in its linear region at the hot corners, and the balun's tail
       device sat 0.3 V under its reference, so the gain-setting currents left their law by up
       to 9.7%.
     - medium
     - The reference diode has a cascode whose gate follows the IF replica's collector, and the
       replica feed a cascode on the same line. Errors against the law are now -7.2 to +4.4%.
       The 2% goal is not met, for the base currents the replicas lose at the hot corners and
       the balun's short-channel tail.
     - doc/bias.rst (bias bench, gm_pair_ma, balun_tail_ma, if_pair_ma), signoff/pending
       (mirror_law)
   * - F3
     - The replica's collector level came from IREF and the pair's from the PTAT current times
       rsil, so their base-collector bias differed by 22 mV at slow_cold.
     - low
     - A PTAT sink through rsil and rppd sets the replica collector's level.
     - bias (vbc_pair_v and vbc_replica_v, within 4.5 mV at every corner)
   * - F8
     - The failure notes gave the fault's source as sixteen fingers, the bias notes gave the
       balun's tail as 7.5 mA and the reference as ready within 1 ns, and the CI time row named
       an older run.
     - low
     - Each was rewritten at its place.
     - doc/failures.rst, doc/bias.rst, signoff/pending
   * - DS1
     - The datasheet omitted the 0 dBm LO and the 10 ns supply ramp that its figures need, and
       gave only the model's intercept.
     - low
     - Both conditions are stated, with the transistors' intercept beside the row.
     - doc/datasheet.rst, by reading
