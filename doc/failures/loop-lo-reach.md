# loop: at 4.0 GHz the placed code lay outside the quarter-strength injector's reach

- Seen: benches/loop.py --corner ss (build/runs/loop_ss, the first attempt, 2026-12-22 02:39 to
  03:02 UTC, ref_buf_inj of d5f1e3f at a quarter strength). The 4.0 GHz phase-response run
  (lo_pulse: tank deck, split 20, 18.54 MHz above N fref, slipping 425 ps in 23 cycles) gave a
  strength of 1.57 ps a cycle (fL 1.57 MHz one-sided) and a mean move of -1.55 ps a cycle besides
  the drift. At the placed code (split 91, +0.36 MHz over 9 to 12.9 ns) the drift left to the
  pulses was -1.91 ps a cycle, beyond their reach, and the chain stopped: "no lock at this code".
  The 6.0 GHz run (hi_pulse) read 1.57 ps a cycle (fL 2.35 MHz) with a mean move of -0.15 ps.
- Cause: at 4.0 GHz the pulse's phase response is nearly one-sided, so its lock range at ss runs
  from about -3.1 to 0.0 MHz about N fref (arithmetic on the fit above), and a code placed at the
  free-running rate sits at its edge. The logic would move fine until the window samplers stay in
  (sequencer step 5); the bench placed the code at the rate and stopped there.
- Fix: a deck whose drift at the placed code is beyond 0.7 of the reach about its middle has its
  split code moved toward the middle, to half the reach (reach_steps in benches/loop.py), and its
  free-running probe rerun there (split_reach, split_whole, dj_split). On the run above it moves
  the 4.0 GHz tank deck's code 5 steps (to 96), where the restoring share is 0.022 a cycle.
- The one-sided response is the injector's; it goes with its designer's notes.
- Run with the fix: benches/loop.py --corner ss --reuse (build/runs/loop_ss, from 03:02 UTC).
