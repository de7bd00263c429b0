# CI: the loop and model benches do not fit CI's 120 minutes on a slower machine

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
- Fix: `make test` runs CI's set: under sign-off without DITMO_FULL=1 the loop and model benches
  exit 3 (model/ngspice.py left_out_of_ci), their rows have no value and signoff/pending lists each
  with its last recorded result; `make full` runs the whole sign-off with them, `make run` the loop
  at tt. CI on c8e9727 (the README names its time) is the run of that set.
- Not yet done: a loop and a model bench that fit CI. Ways to look at: a short loop run set for
  CI (the tank-deck tail calibration is 84 k steps at 6.0 GHz, a fifth of the tt chain), the model
  bench split so that its rows come from a short part (review's model-row fault asks the same), and
  sign-off's job order (the long chains first).
