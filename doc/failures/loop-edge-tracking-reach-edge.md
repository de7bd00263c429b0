# loop: on the bench's own fit, the logic's tracking drives the edge model to its reach's edge (OPEN)

- Seen: the edge model's settling run of benches/loop.py (edge_settle: the fit from the bench's
  phase response, placement and whole-deck delays; pull-in, the logic's DTC search, then 16384
  cycles of tracking on skipped pulses, model/track.py SkipTracker). tt, 6.0 GHz (the runs of
  build/runs/loop_tt, 2026-12-23 01:00 to 01:23 UTC, refitted offline with the aperture fix): the
  split code went 64 to 61 in three moves, the model ended at the lock range's edge (restoring 0.002
  a cycle against 0.037 at the placed code) and read +34.0 ppm over its last 20 cycles; with the
  codes held after the DTC search it reads 0.000 ppm at 41.57 ps, where the phase response puts the
  whole deck's lock phase (41.58 ps). ff, 4.0 GHz (build/runs/loop_ff, 01:24 to 01:46 UTC): split 69
  to 66, restoring -0.047 (out of lock), +119.6 ppm.
- Cause: the injector's phase map has a mean move larger than its swing in both modes (tt: -3.10
  ps a cycle against a strength of 0.91 at 6.0 GHz, -3.63 against 1.76 at 4.0 GHz; ff 4.0 GHz:
  -2.64 against 1.96), so g(theta) has no zero at df = 0: lock needs the tank some MHz off N fref,
  with the pulses' mean push making up the drift (doc/failures/loop-lo-reach.md). The skip tracker
  nulls the drift that a skipped cycle shows, which is that push, so it steps fine toward df = 0 and
  out of the reach. The edge model holds the whole move in g; if part of the mean move is the
  enabled injector's loading rather than the pulse, a skip would not show it and the tracker would
  stop inside the reach. The phase-response run cannot tell the two apart.
- Fix: none yet. Rows lock_hi (ss, ff) and lock_lo read this run, so they fail where it drifts
  out. What would settle it: a tank-deck run with injection enabled and every pulse skipped, whose
  frequency against the run before inj_en tells loading from the pulse's mean; and, if the push is
  the pulse's, an injector whose pulse is balanced (its mean move inside its swing), or a tracker
  that nulls the detector at the injection's own zero. The bench prints the held-code figure
  (edge_held_lock_ppm) beside it.
