Design review
=============

The plan was reviewed twice before design work, each time with only the specification and the
plan to hand. Each finding below is a failing case worked by hand through the plan. The last
column names the bench or test that shows the fix, and says plainly where nothing covers it yet.
The benches judge the transistor-level schematic, because no layout has been drawn.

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
     - not covered yet, because the model is not built
   * - DR4
     - Two tones 100 MHz apart put their products between the bins of a 1 ns window.
     - medium
     - Two-tone runs use a 10 ns window.
     - test iftone-iip3 cases (two tones and third-order products at known levels, 10 ns)
   * - DR5
     - Sixteen codes at 1.5 ns need TCK above its rating and above the period the flow signs off.
     - medium
     - The sweep runs at TCK = 2 ns with the frame shifted in while the LO is off.
     - not covered yet, because the sweep bench and the flow are not built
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
     - not covered yet, because the sequencer is not built (pending row review_power_up_reset)
   * - R2-2
     - The frame does not state TDI's idle level, the start bit's value or what the parity
       covers, so a UART-style tester and a shift-register design can drop each other's frames.
     - medium
     - TDI idles low, the start bit is 1, and even parity covers mode, sel and the parity bit
       itself, not the start bit.
     - not covered yet, because the sequencer is not built (pending row review_frame_format)
