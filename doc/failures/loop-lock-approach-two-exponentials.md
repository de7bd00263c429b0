# loop: runs started at the predicted lock phase did not settle in 50 + 20 cycles (attempt 2)

- Seen: CI on 50cf86b (2026-12-22): lock_hi and lock_typ 21.87 ppm at tt, lock_lo 21.86 ppm at tt
  and 47.36 ppm at ss, against 10; lock_hi at ss 6.78 ppm. Each run (hi_lock, lo_lock: whole deck,
  50 + 20 cycles, started at the phase-response prediction moved by the tank-deck check run's
  offset) rose by 6 to 10 ps over the first ten cycles and then fell back slowly.
- Cause: two motions, not one. Every trajectory of that CI fits L + A r1^k + B r2^k to 0.01 to
  0.04 ps rms: the pulses build their kick into the swing over a few cycles (B r2^k, r2 0.72 to
  0.92, B -4 to -12 ps), and the injection restores the rest slowly (A r1^k, r1 0.94 to 0.989:
  1 to 6 % a cycle, a third of what the slipping phase response predicts), to a lock phase L 4 to
  21 ps from the prediction. A fit to the first 40 cycles of hi_lock at tt predicted its phase at
  cycle 70 within 0.07 ps, and that of lo_lock at ss within 0.13 ps (the same form fitted to
  the trajectories the CI log prints). The one-exponential check (the phase response's ratio, fitted over the second
  half) could not see L, and a start at the prediction leaves the slow part A of 7 to 32 ps.
- Change (not yet run in CI): the whole deck's lock rows come from two runs. An approach run of 40
  cycles from the predicted lock phase, fitted as above (benches/loop.py fit_approach); then the
  lock run, started with the slow part moved so that the fitted phase is flattest over the cycles
  the rows read (d = -A where the kick has died out: -15.6 ps at tt, 6.0 GHz, on the CI's
  trajectory; -31.7 ps at ss, 4.0 GHz), 20 + 20 cycles. A fit whose rms passes 0.1 ps or whose move
  passes a quarter VCO period is not used. The tank-deck check run now serves only the jitter run
  at ss. Earlier attempt at this strength: doc/failures/loop-lo-lock-quarter-strength.md and
  doc/failures/loop-hi-lock-quarter-strength-tt.md.
- Result (CI on a205d8a, 2026-12-22 07:52 to 09:22 UTC, the loop bench under signoff): met at
  four of six: lock_hi ss 5.14 ppm, ff 0.89; lock_lo tt -4.94 (settled flat at -19.70 ps against
  the fit's L of -21.68), ff 1.93. Unmet at two: lock_hi tt -15.01 ppm (started at -15.68 ps, the
  phase rose as one approach, slower as it came, to -3.01 ps, still 0.03 ps a cycle at the end;
  the fit's L was -7.48) and lock_lo ss -24.57 ppm (started at -30.73 ps, rose toward about
  -14 ps, still 0.06 ps a cycle; L -20.36). Cause of the two: the form fits a start near the
  prediction, but the phase map is not linear over 15 to 30 ps, so a start that far off neither
  keeps the fitted kick nor settles at the fitted L; where the move was small (ss 6.0 GHz, +2.96 ps;
  ff, -5 to +8 ps) the lock run held. Next (attempt 3): start the lock run where the approach run
  itself ended, moved only by what the fit says remains (its last phase less L), or run a second
  approach from the moved start and fit the two together.
