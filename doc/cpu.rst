CPU ledger
==========

Every bench runs at four corners, and ifpath, bias and conv also over 10 fixed-seed mismatch
samples at typical. The planted DAC fault reruns gain_step (the ifpath bench) at every corner. One ngspice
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

Wall seconds of each run in `signoff run signoff/germ.toml` on 2026-12-19 with the four drawn
blocks extracted, from its run folders (start of the deck to the end of its log or post command),
with up to eight runs sharing eight cores. The enable bench then ran 18 ns; it now runs 24 ns,
about a third longer.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Runs
     - Seconds a run
     - Seconds in all
   * - enable
     - 18 ns transient
     - 4 corners
     - 627 to 702
     - 2658
   * - conv
     - 4 ns transient
     - 4 corners and 10 samples
     - 175 to 199 (corners), 125 to 164 (samples)
     - 2192
   * - ifpath
     - 16 operating points and 1 GHz AC points
     - 4 corners and 10 samples
     - 22 to 51
     - 427
   * - large
     - 3 ns and 6 ns transients
     - 4 corners
     - 401 to 431
     - 1660
   * - bias
     - operating point
     - 4 corners and 10 samples
     - 1 to 4
     - 35
   * - det
     - 12 ns transient
     - 4 corners
     - 343 to 407
     - 1478
   * - off
     - 3 ns transient
     - 4 corners
     - 92 to 105
     - 390
   * - stab
     - two AC sweeps, 701 points each
     - 4 corners
     - 3 to 8
     - 22
   * - noise
     - two .noise points and a 4 ns transient
     - 4 corners
     - 131 to 167
     - 597

That run took 21 min 17 s of wall time and 152 min of CPU time, the fault check (the DAC fault
rerunning ifpath at every corner) 27 s of it. Each configuration of a drawn block takes 25 to 40 s,
most of it in the kit's DRC deck.

CI
--

The clean-clone run of .ci/run on 2026-12-19, with an empty HOME and the enable bench at 24 ns,
exited 0 after 34 min 57 s of wall time and 177 min of CPU time. For its first 20 minutes an
earlier CI run that had been stopped only in part still held eight ngspice runs on the same eight
cores, so that wall time is about 10 minutes longer than the work needs, and the per-run seconds
of that run (enable 1275 to 1330 s, large 807 to 906 s) are inflated the same way. Its 177 CPU
minutes put a floor of 22 minutes on eight cores; with the enable bench started first, as
germ.toml lists it, the estimate for CI alone is 24 to 26 minutes against the 30 allowed, and
about 90 minutes on 2 cores against the 110 allowed. A run of CI alone has not been timed since.
