# loop: the ff corner stopped on "the phase moves away from lock"

- Seen: in CI on d76bf17 (2026-12-21, 13:22 UTC start) the loop bench stopped at ff in its first
  ff run after placement, hi_pulse (tank deck, injection on from the free-running phase, 12
  reference cycles): "phase map: the phase moves away from lock (slope +0.081 a cycle): no lock",
  so lock_hi, lock_lo, out_swing and out_duty had no value at ff. The tank's phase before each
  reference edge went 37.09 36.64 34.64 31.84 28.23 23.77 18.53 12.63 6.34 0.00 -6.09 -11.73 -16.83
  ps: a pull-in still speeding up toward a lock phase about 0.6 Tvco away. The 4.0 GHz run
  (29.02 30.10 30.48 29.84 ... 25.96 ps) settled, but its first two moves, made while the swing
  was still the free-running one, gave the line fit a slope of +0.037.
- The same placement on the blocks before outbuf_cml's redesign (320ac59, the placement reused)
  gave the same kind of trajectory (34.91 ... -29.30 ps) whose 64 ps span passed the sine fit's
  third-of-a-cycle bar; the 54 ps of d76bf17 fell under it and took the line fit.
- Cause: the phase map's choice of fit. A pull-in over less than a third of a cycle took a
  straight line dp = c + g p, whose slope has the wrong sign while the pull-in speeds up, and the
  first pulses' moves (before the pulses have built their kick into the swing) were fitted too.
- Fix (benches/loop_bhv.py, phase_map): the first two moves are left out of both fits; the sine
  is taken over a quarter cycle or more, and also where a line would slope away but the sine has
  a stable zero. On the CI run's ff trajectories: 6.0 GHz lock phase 102.02 ps (sine), 4.0 GHz
  25.15 ps (line); at tt and ss the lock phases move by at most 0.1 ps. The ff corner then ran to
  its end (benches/loop.py --corner ff --reuse with the CI run's placement, 2026-12-21).
