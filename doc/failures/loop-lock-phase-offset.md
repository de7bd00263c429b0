# loop: runs started at the predicted lock phase settled 4 ps from it

- Seen: benches/loop.py --corner ss --only hi --workers 2 --base dj_ss_old (build/runs/dj_ss_old,
  2026-12-22 01:59 to 02:38 UTC, blocks of 4af981e, the injector at full strength; 68.1 CPU
  minutes, 38.9 minutes wall). The lock phase came from the phase response of a slipping
  tank-deck run (strength 6.56 ps a cycle, fL 9.84 MHz, restoring 0.21 a cycle) and each deck's
  free-running frequency before its first pulse. Started there, the whole deck (hi_lock) and the
  output-path deck at 200 steps (hi_jitter) both moved +0.9 to +1.0 ps at the first pulse and
  settled +4.1 ps from the prediction within about 15 cycles, and stayed there to 0.1 ps (hi_lock
  +4.20 to +4.10 ps over cycles 15 to 70; hi_jitter +4.14 to +4.05 ps over cycles 17 to 40).
- Cause, as read from these runs: in lock every pulse meets the tank at the same phase and lifts
  its swing, which moves the frequency through the core's AM-to-FM; in the slipping run the pulses
  meet every phase and that lift averages out, so the fitted map holds a drift that lock does not
  have. The miss was the same in the whole deck and the output path at 50 and 200 steps.
- Fix (attempt 1): a tank-deck run at the placed code started at the predicted lock phase (run
  MODE_check, 40 cycles, 50 steps) gives where the tank settles, from its geometric approach, and
  every prediction takes that offset.
- Attempt 1 at a quarter strength: benches/loop.py --corner ss --reuse (build/runs/loop_ss,
  2026-12-22 03:02 to 03:35 UTC, ref_buf_inj of d5f1e3f, placement from the run of 02:39 UTC).
  hi_check settled +6.51 ps from the prediction (restoring 0.061 a cycle), but the decks it was
  meant for did not: the whole deck (hi_lock) moved from -0.13 to -3.50 ps against the corrected
  lock phase over 70 cycles (0.54 ps over the last 20, lock_hi 6.74 ppm) and the output path
  (hi_jitter, 200 steps) from -0.04 to -2.46 ps over 40 (0.49 ps of creep in the DJ window,
  12.5 ppm). Both were still approaching a lock phase about 3 ps above the uncorrected
  prediction: the tank deck's own offset is about twice the other decks'. The 4.0 GHz check
  (lo_check, 1.9 % a cycle) rose to +9.6 ps and fell back 0.09 ps a cycle, which the free
  geometric fit read as +8.83 ps at a ratio of 0.55.
- Change since (not yet run): the check run's approach is fitted over its second half at the
  ratio the phase response gives (1 - restoring share); on the two trajectories above it reads
  +6.66 ps (hi) and +3.93 ps (lo). What is left: the offset does not carry from the tank deck to
  the whole and output-path decks at a quarter strength; a check run in the output-path deck itself
  at 200 steps, or a longer settling, is the next step.
