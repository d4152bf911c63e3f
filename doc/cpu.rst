CPU ledger
==========

Every bench runs at four corners, and ifpath and bias also over 10 fixed-seed mismatch samples at
typical. The planted DAC fault reruns gain_step (the ifpath bench) at every corner. One ngspice
run is one thread, and signoff runs as many at once as there are cores.

Rate
----

The first whole-core transient, conv at typical (4 ns at a 0.5 ps maximum step, about 12,900 time
points), took 57 s alone before the LO detector was added, about 14 s per simulated nanosecond.
With the detector in the core, `signoff sim signoff/germ.toml conv --corner tt` took 90 s alone,
about 22 s per simulated nanosecond, because the detector's followers and decode add nearly fifty
MOS devices to every time step.

Ledger
------

Wall seconds of each run in the clean-clone run of .ci/run on 2026-12-19, from its run folders
(start of the deck to the end of its log), with up to eight runs sharing eight cores.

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
     - 90 to 108
     - 403
   * - ifpath
     - 16 operating points and 1 GHz AC points
     - 4 corners and 10 samples (the 4 fault reruns are not in this column)
     - 11 to 18
     - 193
   * - large
     - 3 ns and 6 ns transients
     - 4 corners
     - 219 to 245
     - 915
   * - bias
     - operating point
     - 4 corners and 10 samples
     - 1 to 2
     - 17
   * - det
     - 12 ns transient
     - 4 corners
     - 231 to 274
     - 996
   * - off
     - 3 ns transient
     - 4 corners
     - 55 to 66
     - 249
   * - stab
     - two AC sweeps, 701 points each
     - 4 corners
     - 1 to 2
     - 7
   * - noise
     - two .noise points and a 4 ns transient
     - 4 corners
     - 110 to 118
     - 461

The spec check took 445 s and the fault check 16 s. The whole of .ci/run took 7 min 49 s of
wall time and 54 min 38 s of CPU time on 8 cores, against the 30 minutes allowed. On 2 cores the
same work would take about 28 minutes, inside the 110 minutes allowed. The largest single runs
(det and large, near 4 minutes each) set the floor on many cores.
