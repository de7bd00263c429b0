# loop: 4.0 GHz at ss did not settle in 70 cycles with the quarter-strength injector

- Seen: benches/loop.py --corner ss --only lo --workers 1 --base loop_ss --reuse (build/runs/loop_ss,
  2026-12-22 03:29 to 03:52 UTC, ref_buf_inj of 3281f4d, the placement of the run of 02:39 UTC on
  d5f1e3f; 22.2 CPU minutes). The phase response (lo_pulse) gave a strength of 1.25 ps a cycle
  (fL 1.25 MHz) and a restoring share of 0.019 a cycle at the moved code (split 96; 97 in the
  whole deck). The check run (lo_check) rose to +9.6 ps and fell back 0.09 ps a cycle; its free
  geometric fit read +8.83 ps. The whole-deck run started there (lo_lock, 50 + 20 cycles) rose to
  +5.5 ps and then fell steadily, 0.19 to 0.25 ps a cycle, to -12.1 ps at cycle 70: lock_lo
  52.98 ppm over the last 20 cycles against 10 (8.66 ppm with the full-strength injector, CI
  13d9ff2), the correction's regression -0.013 (it reads the approach, not a restoring slope).
- Cause: at 1.9 % a cycle the approach's time constant is about 50 reference cycles, so a start
  some 15 ps or more from the lock phase is far from settled after 70; the check run's offset,
  read from a rise and a slow fall by a free geometric fit, placed the start on the wrong side.
- Change since (not yet run): the check run is fitted over its second half at the phase
  response's ratio (+3.93 ps on this trajectory instead of +8.83). At this restoring share even a
  5 ps start error leaves about 0.6 ps of motion in the last 20 of 70 cycles (about 7.5 ppm, by
  the geometric arithmetic), so the 4.0 GHz run needs a start within a few ps or a stronger
  low-mode injection; the injector's low-mode response (one-sided, see doc/failures/loop-lo-reach.md)
  is its designer's.
