CPU ledger
==========

Every bench runs at four corners, and ifpath and bias also over 10 fixed-seed mismatch samples at
typical. The planted DAC fault reruns gain_step (the ifpath bench) at every corner. One ngspice run
is one thread, and signoff runs as many at once as there are cores.

Rate
----

The first whole-core transient (conv at typical, 4 ns at a 0.5 ps maximum step, about 12,900 time
points) took 57 s alone on this machine, about 14 s per simulated nanosecond. Under a full sign-off
run with eight runs at once it took 66 s.

Ledger
------

Wall seconds of each run in the sign-off run named below, from its run folders (start of the deck
to the end of its log), with eight runs sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Runs
     - Seconds a run
     - Seconds in all
   * - conv
     - 4 ns transient
     - 4 corners
     - 65 to 71
     - 270
   * - ifpath
     - 16 operating points and 1 GHz AC points
     - 4 corners, 10 samples, 4 fault reruns
     - 7 to 14
     - 170
   * - large
     - 3 ns and 6 ns transients
     - 4 corners
     - 131 to 149
     - 560
   * - bias
     - operating point
     - 4 corners, 10 samples
     - 1
     - 14
   * - det
     - 12 ns transient
     - 4 corners
     - 137 to 167
     - 590
   * - off
     - 3 ns transient
     - 4 corners
     - 36 to 43
     - 155
   * - stab
     - two AC sweeps
     - 4 corners
     - 1 to 2
     - 5
   * - noise
     - two .noise points and a 4 ns transient
     - 4 corners
     - 63 to 69
     - 265

The whole run took 4 min 53 s of wall time and 28 min 55 s of CPU time on 8 cores. On 2 cores
the same work would take about 15 minutes, inside the 110 minutes allowed.

These figures come from a sign-off run of the schematic in a scratch copy of the project on
2026-12-19, made before the LO detector was added (its cell was a two-resistor stand-in), so the
det bench ran but measured nothing.
