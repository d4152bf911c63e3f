CPU ledger
==========

Every bench of the whole circuit runs at four corners, and ifpath, bias and conv also over 10
fixed-seed mismatch samples at typical. The model and sweep benches run their own copies of the
ifpath and conv decks and a two-tone run of the transconductor at each corner before they run
the model and, for the sweep, the whole circuit with the sequencer. The planted faults rerun
gain_step (ifpath), iip3_code0 (the model bench) at every corner and the sequencer's testbench
once. One ngspice run is one thread, and signoff runs as many at once as there are cores.

Rate
----

With the detector in the core, `signoff sim signoff/germ.toml conv --corner tt` took 90 s alone
on 2026-12-19, about 22 s per simulated nanosecond. A rerun of the same deck with ngspice's
statistics on 2026-12-20, beside one other run, took 165 s for 13,069 accepted and 5,551
rejected time points, 41 s a nanosecond. The KLU solver ran no faster (26.1 s against 26.2 s
for 1 ns), and a 1 ps maximum step took as long as 0.5 ps, because the truncation error, not
the maximum step, sets most steps. A looser reltol of 1e-3 cut the time by 40% but moved the
conversion gain by 0.33 dB, so it is not used.

The sweep bench holds the step to 20 ps while the frame is shifted in with the LO off and to
0.5 ps from 0.15 ns before the carriers start, through a Verilog-A device that bounds the step
while its control input is high (bench/step_limit.va). ngspice keeps one maximum step for a
whole transient, so without it the first 32 ns would run at 0.5 ps too. On a plain RC-diode
deck the device and a 0.5 ps maximum step gave the same 8,008 time points.

Ledger
------

Wall seconds of each run in the clean-clone CI run of 2026-12-20 at commit 720c765, from its
run folders (the first file a run writes to the last), with up to eight runs sharing eight
cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Runs
     - Seconds a run
     - Seconds in all
   * - sweep
     - ifpath, 4 ns conv, 11 ns transconductor two-tone and the model at 32 ns, then 65 ns of
       the whole circuit with the sequencer (20 ps steps to 31.85 ns, 0.5 ps after)
     - 4 corners
     - 1980 to 2154, of which the whole circuit 1696 to 1864
     - 8195
   * - enable
     - 24 ns transient
     - 4 corners
     - 831 to 923
     - 3483
   * - conv
     - 4 ns transient
     - 4 corners and 10 samples
     - 146 to 170 (corners), 132 to 150 (samples)
     - 2066
   * - large
     - 3 ns and 6 ns transients
     - 4 corners
     - 372 to 408
     - 1538
   * - det
     - 12 ns transient
     - 4 corners
     - 346 to 425
     - 1514
   * - model
     - ifpath, 4 ns conv, 11 ns transconductor two-tone, the model's 10 ns two-tone
     - 4 corners
     - 275 to 307
     - 1160
   * - noise
     - two .noise points and a 4 ns transient
     - 4 corners
     - 155 to 171
     - 661
   * - off
     - 3 ns transient
     - 4 corners
     - 89 to 102
     - 381
   * - ifpath
     - 16 operating points and 1 GHz AC points
     - 4 corners and 10 samples
     - 17 to 47
     - 369
   * - flow
     - the OpenROAD flow on two cores, timing at two corners, the kit's DRC deck
     - once
     - 213
     - 213
   * - bias, stab, seq
     - operating point, two AC sweeps, Icarus
     - 14, 4 and 1
     - 0 to 6
     - 43

The benches took 327 minutes of run time in all. signoff started them in the order of the rows
that name them, so the sweep, whose rows come late in the locked limits, started 15 minutes in
and ended 53 minutes in. The three faults then took 7 minutes (the model fault's four model
benches most of it) and the four configurations of the drawn blocks 45 s.

CI
--

The clean-clone run of .ci/run on 2026-12-20 at commit 720c765, with an empty HOME and nothing
else running, exited 0 after 61 min 48 s of wall time. That misses the 30 minutes that CI aims
at, and the row ci_time in signoff/pending says so. The sweep bench alone is 137 of the 327
minutes of run time and its four runs are the longest, so CI cannot end before about 35 minutes
after they start even with idle cores. On 2 cores the same 350 minutes of run time, faults
included, would take about three hours at this run's rates, and perhaps a third less at the
lighter load, against the 110 minutes allowed. Neither 2-core figure was measured.
