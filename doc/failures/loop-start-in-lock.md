# loop: runs meant to start in lock started several ps off the lock phase

- Seen: benches/loop.py at ss (build/runs/loop_ss, 2026-12-21 06:10 to 07:20, blocks of HEAD
  d252711). Whole-deck runs whose reference was shifted so that the first injected edge met the
  lock phase read, against it, -20.3 ps at 4.0 GHz before that edge (lo_lock) and, after it, a
  jump of +1.5 to +7 ps and a creep of 0.3 to 0.8 ps a cycle that had not ended after 16 cycles
  (hi_lock1, lo_lock1).
- Causes, in the bench:
  1. Injection began 3 ns after the start kick. The tank's swing then is half its final value and
     its free-running frequency 10 to 20 MHz low (tank-deck free-running runs, 2 ns windows: -19.8
     at 1-3 ns, -5.6 at 6-8 ns, within 0.3 MHz from 10 ns at 6.0 GHz), beyond the lock range
     (8 to 11 MHz), so the first pulses met an oscillator still pulling away.
  2. The probe run that gives the tank's phase at the first pulse enabled no injection while the
     run did: enabling it at 2 ns, with the reference high, moved the tank by -20 ps (4.0 GHz).
  3. The reference edge before injection moved with the shift, and with it the first clk_lg edge,
     on which d_cosim first drives the fine code onto the banks (until then code 0).
  4. The whole deck's lock phase is not the tank deck's: the full divider and buffer, the
     reference clock's loads and the logic's /4 stages move it by a few ps (hi, ss: about -6 ps),
     and the whole deck's approach to it is slower (0.85 to 0.9 of the error left a cycle).
- Fix: injection from 10 ns, the first pulse at 13 ns; the probe is the run itself up to the first
  injected edge (injection enabled, the same slow-node levels); the edge before injection stays at
  9 ns; the tracking filter's reset falls at 0.1 ns, so the placed code is on the banks from then;
  a whole-deck lock-phase run started at the tank deck's lock phase gives the whole deck's, to
  which the behavioural injector is refitted, and its final slow-node levels start the later runs.
- With the fix (ss, 07:28 to 08:14): 6.0 GHz runs started in lock moved 0.5 ps (hi_lock, last
  ten cycles 1.39 ppm) and 0.3 ps (hi_jitter) over their measured cycles. At 4.0 GHz the 16-cycle
  lock-phase run had not settled (a rise then a slow fall) and its extrapolation missed the lock
  phase by about 15 ps, so lo_lock was still pulling in (-207 ppm); the lock-phase run is now 24
  cycles at 4.0 GHz, not yet run.
- Seen again at tt (benches/loop.py --corner tt --only hi, build/runs/loop_tt_pull, 2026-12-21
  12:40 to 13:08 UTC, blocks of 320ac59): the whole-deck lock-phase run hi_lock1, started at the
  tank deck's lock phase (47.08 ps), moved +0.00 +0.82 +1.01 +0.85 +0.42 -0.19 ... -5.10 ps over
  12 cycles, still 0.6 to 0.7 ps a cycle at its end; the geometric fit stopped at its bound
  (ratio 0.98 a cycle) and put the whole deck's lock phase at 9.76 ps. The run started there
  (hi_lock) then climbed from -1.6 to +15.7 ps against it, 0.76 ps a cycle at its end (-278 ppm),
  while the 70-cycle pull-in run from the free-running phase settled at 33.98 ps (6.45 ppm over
  its last 20 cycles). So the whole deck approaches its lock phase at about 0.93 to 0.95 of the
  error left a cycle (the tank deck: about 0.65), and a 12-cycle run does not show enough of the
  approach to extrapolate it.
- Changes since (attempt 2): the pull-in run at tt is 70 cycles (45 before, 19.3 ppm in CI on
  81cf19a), and the runs started in lock measure the last 20 cycles, as the rows define (10 before).
  The start of the runs meant to start in lock is not yet fixed: at ss and ff their figures still
  carry the approach.
- Attempt 3 (5008bc6): at tt each mode pulls in from the free-running phase over 70 cycles and the
  rows read its last 20 (6.36 ppm at 6.0 GHz, 2.87 ppm at 4.0 GHz; benches/loop.py --corner tt
  --reuse, build/runs/loop_tt_t2, and CI); at ss the runs keep the lock-phase run, after which
  they read -0.48 / 8.17 ppm (CI on d76bf17) and -8.98 / 8.66 ppm with the mended phase map (CI on
  5008bc6); at ff, with no lock-phase run (it costs CI time and
  at tt it had made the start worse), the runs start at the behavioural loop's lock phase fitted
  to the tank deck's pulse run and read -44.9 / 52.6 ppm, still approaching (benches/loop.py
  --corner ff --reuse, build/runs/loop_ff_t2, and CI on 5008bc6). Unmet at ff. What is left: a start that does not
  depend on extrapolating a short run, such as a pull-in run at ff too (70 cycles of the whole
  deck at ff cost about 17 minutes at 6.0 GHz and 11 at 4.0 GHz, which CI's 90 minutes do not
  hold today), or an injector whose whole-deck approach is faster than 0.92 to 0.95 a cycle.
- Attempt 4 (fixed at ff): at ff each mode pulls in from the free-running phase over 70 cycles,
  as at tt (LOCK_FROM_ERROR_CORNERS), instead of runs started at an estimated lock phase. The
  6.0 GHz run moved 89 ps and approached at about 0.86 of the error a cycle (-56.74 ps at cycle
  50, -56.89 at cycle 69); the 4.0 GHz run settled by cycle 40. Over the last 20 cycles: lock_hi
  2.30 ppm, lock_lo 1.07 ppm; out_swing 1285 mVppd, duty error 0.84 % (benches/loop.py --corner ff
  on a clean clone of 313ccf8 with LOCK_FROM_ERROR_CORNERS = ("tt", "ff"), build/runs/loop_ff
  there, 2026-12-21 19:14 to 19:52 UTC, 37.1 minutes wall, pull-ins 25.3 and 16.8 minutes at
  17.7 ms a step). Fifty cycles would not do: the 6.0 GHz run's cycles 30 to 49 still move
  1.5 ps (19 ppm). ss keeps its lock-phase run and the runs started in lock.
