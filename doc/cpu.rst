CPU ledger
==========

Every bench of the whole circuit runs at five corners, and ifpath, bias and conv also over 10
fixed-seed mismatch samples at typical. The model and sweep benches run their own copies of the
ifpath and conv decks and a two-tone run of the transconductor at each corner before they run
the model and, for the sweep, the whole circuit with the sequencer. The ptat bench runs at
typical and over its 10 samples. The planted faults rerun gain_step (ifpath), iip3_code0 (the
model bench) at every corner and the sequencer's testbench once. One ngspice run is one thread,
and signoff runs as many at once as there are cores.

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
whole transient, so without it the first 42 ns would run at 0.5 ps too. On a plain RC-diode
deck the device and a 0.5 ps maximum step gave the same 8,008 time points.

Ledger
------

Wall seconds of each run in the clean-clone CI run of 2026-12-20 at commit 5ea4bf5, from its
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
     - ifpath, 4 ns conv, 11 ns transconductor two-tone and the model at 32 ns, then 75 ns of
       the whole circuit with the sequencer (20 ps steps to 41.85 ns, 0.5 ps after)
     - 5 corners
     - 1924 to 2300, of which the whole circuit 1608 to 1949
     - 10457
   * - enable
     - VCC up from 0 with EN tied to it, EN low from 1.5 to 3 us on 1 ns steps, then 65 ns on
       0.5 ps steps from 1 ns before EN rises (a rise, a fall 30 ns later, a rise 10 ns after)
     - 5 corners
     - 2140 to 2396
     - 11248
   * - conv
     - 4 ns transient
     - 5 corners and 10 samples
     - 125 to 169 (corners), 117 to 133 (samples)
     - 1949
   * - large
     - 3 ns and 6 ns transients
     - 5 corners
     - 270 to 355
     - 1530
   * - det
     - 12 ns transient
     - 5 corners
     - 270 to 384
     - 1583
   * - model
     - ifpath, 4 ns conv, 11 ns transconductor two-tone, the model's 10 ns two-tone
     - 5 corners
     - 287 to 307
     - 1488
   * - noise
     - two .noise points and a 4 ns transient
     - 5 corners
     - 123 to 192
     - 816
   * - ifpath
     - 16 operating points and 1 GHz AC points
     - 5 corners and 10 samples
     - 43 to 69 (corners), 30 to 60 (samples)
     - 767
   * - off
     - 3 ns transient
     - 5 corners
     - 72 to 142
     - 527
   * - flow
     - the OpenROAD flow on two cores, timing at two corners, the kit's DRC deck
     - once
     - 130
     - 130
   * - ptat, ptat_loop, bias, stab, seq
     - the reference's power-up, AC sweeps, operating points, Icarus
     - 11, 5, 15, 5 and 1
     - 0 to 16
     - 104

The benches took 510 minutes of run time in all, 174 of them in the sweep bench (146 in its five
whole-circuit runs) and 187 in the enable bench, whose 65 ns on 0.5 ps steps now cover a rise, a
fall and a second rise where 24.5 ns covered one rise. The sweep's five runs started at once and
ended 32 to 38 minutes in. The enable runs started 11 to 34 minutes in, as cores came free, and
the last of them, at fast_cold, ended the spec group 72.6 minutes in. The three faults then took
17.7 minutes, nearly all of it the model fault's five model benches, and the four
configurations of the drawn blocks about 1 minute.

CI
--

The clean-clone run of .ci/run on 2026-12-20 at commit 5ea4bf5, with an empty HOME and nothing
else running, exited 0 after 91 min 51 s of wall time, inside the 120 minutes that CI is allowed
but not the 30 minutes that it aims at, and the row ci_time in signoff/pending says so. The
enable runs are the longest (36 to 40 minutes each), so by this run's figures CI cannot end much
before an hour even with idle cores. On 2 cores the 510 minutes of bench run time and the faults
would take well over four hours, against the 120 minutes allowed. That figure was not measured.
