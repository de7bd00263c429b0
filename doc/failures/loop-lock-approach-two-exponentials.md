# loop: runs started at the predicted lock phase did not settle in 50 + 20 cycles (attempts 2 and 3)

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

## Attempt 3: the approach and lock runs fitted together, a third run where the lock run moves

- Change (benches/loop.py lock_run, fit_joint, settled_move; commits 784f8bf, 34213f3, 093be8b, 52dae1f):
  after the lock run the two runs are fitted together, one L, r1, r2 and kick B for both, the lock
  run's slow part A2 = A1 + the known start move, or A2 free where that fit passes 0.1 ps rms. A
  run started above L and one started below it bracket L, which the approach run alone left to a
  slow exponential's tail. The lock run has settled when a straight line fitted to its phase over
  its 20 measured cycles moves by at most 0.48 ps (0.6 of the 0.8 ps that 10 ppm allows at
  6.0 GHz; 6 ppm); then the rows read it. Else a third run of 20 + 20 cycles starts where the joint
  fit puts the lock run's slow part at zero (start_move on A2, B, r1, r2), and the rows read it.
  The first cut compared the move in seconds with 0.48 and judged every lock run settled; found
  in the first runs below, fixed in 34213f3.
- Runs (this worktree, standalone, `nice -n 19`, a machine shared with other helpers: the whole
  deck 27 to 29 ms a step against 12.5 in a quiet CI):
  - `make run` (`benches/loop.py --corner tt --table`, 3 workers) on 784f8bf, 2026-12-22 15:38 to
    17:03 UTC (85.0 min wall, `# cpu_minutes loop tt: 150.3`, placement included). With the
    first cut's unit slip no third run was made. The runs repeat CI on a205d8a exactly (the same
    circuits): hi_approach L -7.48 ps (rms 0.007), hi_lock from -15.68 to -3.01 ps, -15.01 ppm;
    lo_approach L -21.68 ps, lo_lock from -29.77 to -19.70 ps, -4.94 ppm. Joint fits: hi L
    -1.14 ps, A1 +10.25, A2 -5.43 (linear start), r1 0.9725, B -9.05, r2 0.750, rms 0.069 ps; lo L
    -19.06, A2 -1.67 (linear start), rms 0.050. Line moves over the measured cycles: hi_lock
    +1.221 ps (not settled), lo_lock +0.345 ps (settled).
  - `benches/loop.py --corner ss --only lo --no-jitter --workers 1` on 784f8bf, 15:38 to 16:47
    UTC (61.9 min, `# cpu_minutes loop ss: 61.7`): lo_approach L -20.36 ps (rms 0.029), lo_lock
    from -30.68 to -15.13 ps, -24.57 ppm (as CI). Then `--resume --workers 2` on 34213f3, 16:47 to
    17:04 UTC (16.6 min, `# cpu_minutes loop ss: 17.0`; every earlier run taken from its folder):
    the joint fit with A2 = A1 + move passed 0.1 ps (rms 0.127 ps), with A2 free it held: L
    -10.77 ps, A1 +22.25, A2 -8.83, r1 0.9825, B -11.16, r2 0.790, rms 0.079 ps. lo_lock's line
    moved +1.889 ps: third run lo_lock3 from -21.38 ps (+9.35 ps in phase from lo_lock's start)
    rose to -9.60 ps by cycle 27 and ended at -9.73 ps at cycle 40 (1.0 ps above the joint L); line
    move -0.012 ps; lock_lo at ss -0.07 ppm (run lo_lock3), met. The linear start model missed
    here (A2 -8.54 against the free -8.83, rms 0.127 against 0.079 ps), but once the two runs
    bracket L the free fit places the start within the kick's reach of lock.
  - `benches/loop.py --corner tt --table --resume` (3 workers) on 093be8b, 17:08:49 to 17:30 UTC
    (21.4 min, `# cpu_minutes loop tt: 22.2`; every run of `make run` above taken from its
    folder): lo_lock settled (line +0.345 ps), the rows read it, lock_lo at tt -4.94 ppm, no third
    run. hi_lock not settled (line +1.221 ps): third run hi_lock3 from -10.11 ps (+5.57 ps in phase
    from hi_lock's start) rose to -0.84 ps by cycle 23, held to cycle 27 and then fell slowly to
    -1.08 ps at cycle 40 (joint L -1.14); line move -0.218 ps; lock_hi at tt +2.50 ppm (run
    hi_lock3, 21.2 min), met.
- Result: the two rows CI on a205d8a missed are met by the third run, each from its own run:
  lock_hi tt +2.50 ppm (hi_lock3), lock_lo ss -0.07 ppm (lo_lock3); lock_lo tt -4.94 ppm stays
  with its lock run. Not run with this change: tt's `make run` from the start with the fixed
  criterion in one invocation (it was the first run plus the resumed one above), ss at 6.0 GHz,
  ff, and CI; at ss 6.0 GHz (5.14 ppm in CI) the line move is near the 0.48 ps bound, so a third
  run may or may not be made there. Both third runs end with a slow drift of 0.01 to 0.02 ps a
  cycle in the last ten cycles (hi_lock3 down from -0.84 to -1.08 ps, lo_lock3 from -9.60 to
  -9.73 ps), well inside the rows' 0.8 ps. Cost: a third run is one whole-deck run of 40 cycles
  (21.2 min at 6.0 GHz, 16.5 min at 4.0 GHz on this loaded machine), made only where the lock
  run moved.
