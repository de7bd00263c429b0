# loop: 6.0 GHz at tt did not settle in 70 cycles with the quarter-strength injector

- Seen: the loop bench at tt in CI on 50cf86b (`make test` on a clean clone, 2026-12-22). The
  tank deck's phase response (hi_pulse) gave fL 1.41 MHz one-sided and a restoring share of 0.035
  a cycle; the behavioural fit at tt failed (bhv_fit_failed = 1), so the whole deck started at the
  lock phase predicted from the tank deck and its check run, 2.11 ps off. Over the last 20 of 50 +
  20 cycles the run read 21.87 ppm (lock_typ and lock_hi, 10 ppm; 6.36 ppm with the full-strength
  injector in CI 13d9ff2), with a restoring share of 0.013 fitted to its own phases.
- Cause: at a quarter strength the spread at tt is 0.078 rad (the plan counted on 0.10 at ss,
  125 C being the weakest), so the approach's time constant is 30 to 70 reference cycles and the
  run carries its approach into the measured window. At ss (fL 2.36 MHz) the same run reads
  6.78 ppm.
- Fix: not made yet. The runs need a start within about 1 ps of the deck's own lock phase (the
  tank deck's prediction moves by a few ps between decks), a longer settling at 50 steps a cycle,
  or an injector whose spread at tt is nearer 0.10 rad than 0.078.
