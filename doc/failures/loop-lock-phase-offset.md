# loop: runs started at the predicted lock phase settled 4 ps from it

- Seen: benches/loop.py --corner ss --only hi --workers 2 --base dj_ss_old (build/runs/dj_ss_old,
  2026-12-22 01:59 to 02:38 UTC, blocks of 4af981e, the injector at full strength; 68.1 CPU
  minutes, 38.9 minutes wall). The lock phase came from the phase response of a slipping
  tank-deck run (strength 6.56 ps a cycle, fL 9.84 MHz, restoring 0.21 a cycle) and each deck's
  free-running frequency before its first pulse. Started there, the whole deck (hi_lock) and the
  output-path deck at 200 steps (hi_jitter) both moved +0.9 to +1.0 ps at the first pulse and
  settled +4.1 ps from the prediction within about 15 cycles, and stayed there to 0.1 ps (hi_lock
  +4.20 to +4.10 ps over cycles 15 to 70; hi_jitter +4.14 to +4.05 ps over cycles 17 to 40).
- Cause: in lock every pulse meets the tank at the same phase and lifts its swing, which moves the
  frequency through the core's AM-to-FM; in the slipping run the pulses meet every phase and that
  lift averages out, so the fitted map holds a drift that lock does not have. The miss was the same
  in both decks, so it belongs to the tank, not to the deck or the time step.
- Fix: a tank-deck run at the placed code started at the predicted lock phase (run MODE_check,
  40 cycles, 50 steps; about 4 minutes at ss) gives where the tank settles, from its geometric
  approach; every prediction takes that offset. At a quarter strength the error falls only a few
  per cent a cycle, so a 4 ps miss would leave about 0.9 ps after the jitter run's 30 settling
  cycles and 0.35 ps of creep in its window.
- Run with the fix: benches/loop.py --corner ss (build/runs/loop_ss, the injector at a quarter
  strength, 2026-12-22 from 02:39 UTC); its figures are in the loop bench's report.
