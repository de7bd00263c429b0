# CI: the whole sign-off does not fit CI's budget (45 minutes, 300 CPU-minutes on eight cores)

- Seen: CI on a clean clone of e021a7a (2026-12-22, from 17:37 UTC, empty HOME, nothing else
  running) was stopped at 18:47, 70 minutes in: sign-off had started at 17:43; the six vco jobs
  (three corners at -40 and 125 C) ended at 18:05 to 18:08 and printed 22.2 to 24.9 CPU-minutes
  each (about 11 in CI a205d8a); the vco_mm samples printed 4.9 to 6.8 (3.5 in CI a205d8a, with a
  search that cost 1.45 times the present check); the loop bench's folders appeared at 18:12, and
  at 18:47 the loop at ss was still in its 6.0 GHz tail calibration and the model at ss in its
  tank-deck placement. The same decks ran about 2.3 times slower than in CI a205d8a (CI on
  a205d8a: 90.7 minutes with every bench).
- Cause: two. The machine of the day is slower (the vco deck 5.7 to 6.8 ms a step with eight
  processes on eight cores). And sign-off starts eight jobs at a time in the order of the
  specification's rows: the six vco jobs and the twenty vco_mm samples go first, so the loop starts
  about half an hour in, and its chain at ss (tail calibration, placement, phase response, probe,
  approach, lock run, a third run where needed, and beside it the jitter run's placement and
  40-cycle run at 200 steps) took 60 minutes in CI a205d8a: about 140 at this speed.
- Fix, first form (2026-12-22, withdrawn 2026-12-23): `make test` ran CI's set, the loop and model
  benches exiting 3 under sign-off and running in `make full`. Review R43 counted that as a skip:
  no bench may leave CI where a binding row needs it.
- Fix, 2026-12-23: `make test` runs the whole sign-off again. The cuts: the loop bench's lock rows
  by the specification's two runs (no approach, lock or third runs; a 158 ns amplitude search in
  place of the 280 ns calibration in d_cosim; the tt settle 8 + 20 cycles), DJ's drift fitted and
  removed in place of settling it, the step twins in the tank deck, the model bench's 40-period
  templates and its side decks beside the chains, the vco benches' holds to the measured settling
  and the runs that judged no row gone, bbpd_window's shorter deck. The loop and model rows are
  listed first, so those benches start in the first wave.
- Measured: CI 667a6ff (`.ci/run` on a clean clone of 667a6ff, empty HOME, 2026-12-23 from 04:48 UTC,
  nothing else running): sign-off from 04:52:50, its main run (every bench at every corner) to
  06:22 (89 minutes, "spec ... 5350 s"), then the faults. The benches printed 605.4 CPU-minutes in
  the main run: loop 312.1 (tt 93.1, ss 143.4, ff 75.6), vco_mm 100.7 (4.7 to 5.5 a sample),
  model 92.7 (ss; tt and ff decline), vco 84.8 (13.7 to 15.1 a job; 13.8 and 14.0 at ff),
  bbpd_window 11.9, logic 3.2. The decks ran about twice as many milliseconds a step as in the day's standalone runs
  (whole deck 44 ms a step at tt, against 24 to 30 in the day's standalone runs beside two other
  benches; the runs' wall minutes add
  to about 1.7 times the loop bench's CPU minutes), and the CPU minutes rose with them: vco_mm
  2.3 to 2.4 a sample with one sample at a time (doc/vco_mm_calibration.md), 4.7 to 5.5 here.
  Scaled by the vco job at ff (13.9 here against the budget's 10.5, a factor 1.32), the main run
  is about 67 minutes and 458 CPU-minutes. The longest chain was the loop at ss: its jitter run
  started 42 minutes in (after the tail search and the output path's three placement runs) and
  took 46.3 minutes in one process. The faults check then took 32.8 minutes (1966 s), most of it the model bench's rerun at ss for bbpd_polarity (96.4 CPU-minutes; caught). CI's wall time was 126.7 minutes (7602 s), over CI's hard limit of 120 on this machine, and the benches printed 720.7 CPU-minutes in all; scaled, about 96 minutes and 545 CPU-minutes.
- Measured again: CI 7698bd6 (clean clone, empty HOME, 2026-12-23 from 22:25 UTC), with bench
  vco_cross added (34.5 CPU-minutes). Its machine printed 16.5 and 17.0 for the vco job at ff (a
  factor 1.6). The main run took 105 minutes and 758.6 CPU-minutes, the faults check 29 minutes,
  and CI 139.5 minutes and 863.8 CPU-minutes of benches. Scaled, that is about 87 minutes and 542
  CPU-minutes, close to CI 667a6ff's 96 and 545. vco_cross ran from 82 to 98 minutes into the
  main run, beside the loop's chains, which ended at 105.
- Not met: the budget (45 minutes and 300 CPU-minutes on the budget's machine): about 1.5 times over
  in both. Cuts not yet tried: the jitter run's 200 steps a cycle and 30 cycles in one process
  (the longest chain), its placement's three 14 ns runs at 200 steps, the two 158 ns amplitude
  searches a bench (the loop and the model at ss run the same ones), three whole-deck runs a mode
  for lock_count and lock_sign, the step twins' 157 ns each, and vco_mm's 40 ns hold and 100
  cycles read (about 72 % of a sample). On a machine 2.4 times slower than the budget's the main
  run alone would be about 160 minutes, over CI's hard 120.
