# vco_mm: the hold, the calibration check, and the tail bits

This note covers how the mismatch bench (vco_mm) reaches its tail code, how long it holds it, and
what that costs. The bench judges one row, cores_locked: the peak-to-peak phase drift between the
two cores over 100 cycles, at ss, for 20 seeded mismatch samples (the locked limits fix the count).
Each sample runs one transient a mode at 50 steps a cycle: a start at tail code 15 (8 ns), a hold
at code 12 of 40 ns plus ~114 cycles, whose last 100 cycles are read, and then the check of the
calibration on that sample: code 14 after 12, then 15 after 14, 20 ns each, as the search's last
two steps. The tail bits are driven as ditmo_ctrl's flop outputs drive them (100 ohm and 20 fF of
wire), with no other choice.

## The hold

The hold used to start its read 10 ns after the check's trial at 15. With the tail bits settled in
0.1 to 0.4 ns, what is left is the swing's fall from code 15's level to code 12's, and the phase
between the cores follows the swing. Seed 1 at ss, a hold after the trial at 15 read from each
point (build/exp/mmhold.py, 2026-12-23 00:50 to 00:57, a trial at 15 of 30 ns in the high mode and
20 ns in the low):

| read from, ns into the hold | 0 | 5 | 10 | 15 | 20 | 25 | 30 | 40 |
|---|---|---|---|---|---|---|---|---|
| high mode: drift (deg) | 2.47 | 0.55 | 0.26 | 0.107 | 0.044 | 0.021 | 0.013 | 0.010 |
| low mode: drift (deg) | 0.071 | 0.027 | 0.014 | 0.008 | 0.006 | 0.004 | 0.003 | 0.004 |

The row's figure was mostly the hold's own settling: 0.26 deg where it was read, against about
0.01 deg for a settled pair. The swing is within the settled check's 0.1 % a 2 ns window 36 to
37 ns into the hold in both modes (the same transient without mismatch, 8 ns at code 15 then code
12, ss, 125 C, 2026-12-23 01:38 to 01:41), so the hold before the read is 40 ns (SETTLE_NS), and the
bench prints the swing's change before its read (swing_change_MODE_pct, a LATE line above 0.1 %).
Four samples with a 25 / 12 ns hold (signoff sim, 01:29 to 01:35) read 0.020 to 0.023 deg with the
swing still changing 1.2 to 1.3 % (high mode) and 4.1 % (low mode) a window at the read.

## The check

At ss the search ends at code 14 in both modes, at -40 and 125 C: codes 8, 12 and 14 pass, and
15, the start-up code with the tail fully on, fails (table below; the vco bench at ss -40 and
125 C again on 2026-12-23). It holds 12, two codes down. The bench holds 12 from the start and
then runs the check of that result on each sample, in place of the search: 14 after 12, then 15
after 14, the search's own last two steps and its 20 ns a step. The search assumes that sat_ok
rises with the code, and so it ends at 14 exactly when 14 passes and 15 fails. When the check does
not hold on a sample (14 fails, or 15 passes), the mode is run again with the full search and a
hold after it (figure searched_MODE = 1), and its figures are that run's.

Until 2026-12-23 the check came before the hold, with the trial at 14 from code 15, above it:
sat_ok came back only when the swing had fallen near code 14's level, close to the detector's trip
(13.7 to 14.8 ns in the high mode, 24.6 to 28.9 ns in the low; 25.3 to 41.3 ns with the 20 kohm
bits), so that trial was 22 / 40 ns (34 / 50 ns with the 20 kohm bits), and the hold came after
the trial at 15. From code 12 upwards, sat_ok does not move at 14 at ss, 125 C and comes back
11.2 ns after a dip at ss, -40 C, low mode (table below), inside the 20 ns step.

sat_ok after each code step, trials of 48 ns, no mismatch (the time of each edge after the
trial's code change; the tail bits settled in 0.12 to 0.42 ns; 2026-12-22):

| corner, C, mode | trial 1 | trial 2 | trial 3 | trial 4 | held |
|---|---|---|---|---|---|
| ss 125, high | 8: up 11.6 | 12: none | 14: none | 15: down 1.2 | 12 |
| ss 125, low | 8: up 13.7 | 12: none | 14: none | 15: down 1.0 | 12 |
| ss -40, high | 8: up 10.9 | 12: none | 14: none | 15: down 0.9 | 12 |
| ss -40, low | 8: up 12.5 | 12: down 5.4, up 11.6 | 14: down 6.7, up 11.2 | 15: down 0.8 | 12 |
| tt 125, high | 8: up 13.2 | 12: none | 14: none | 15: down 0.9 | 12 |
| ss 125, high, check | 14: up 13.7 | 15: down 1.2 | | | 12 |
| ss 125, low, check | 14: up 24.6 | 15: down 1.0 | | | 12 |

## Cost

At 50 steps a cycle one sample is 107 ns at 6.0 GHz (32.1 k steps: start 8, hold 40 and ~114
cycles, checks 20 and 20) and 116.5 ns at 4.0 GHz (23.3 k), 55.4 k in all, against 55.6 k before
(20 kohm bits, 34 / 50 ns trials at 14 and 30 ns at 15 before a 10 ns hold, read on a swing still
settling) and 80.4 k with the search. The start, the 40 ns settle and the 100 cycles read are
72 % of it, the check's two steps 28 %. Three samples under signoff (`signoff sim -j 1 --samples 3
--corner ss signoff/ditmo.toml vco_mm` on 7941b04, 2026-12-23 01:46 to 01:53) printed 2.3 to 2.4
CPU-minutes each, about 47 for 20 samples. The target of 20 (about 1 a sample) is not reached:
the settled hold and the read alone are ~40 k steps.

## Tail bits: the 20 kohm drive (before 2026-12-23)

The bench used to drive the tail bits through 20 kohm and 10 fF, into ~0.6 pF of tail-switch
gates: the code kept moving for ~12 ns after each step, into the hold (failure note "vco: the edge
excursion after a swing kick is the class-C bias, not the swing detectors"). With the bits driven
as the logic does, seeds 1 and 2 read 0.26 and 0.27 deg against 1.57 and 1.54 deg, both modes
held at 12 (runs fin_s1 and fin_s2 below); the rest of the 0.26 deg was the swing's settling (The
hold). The coarse and fine bits keep 20 kohm: all twelve fine inverters switched at once in 20 ps
stopped trap (failure note "vco bench: timestep too small as all fine bits switch at once"), and
the benches read only after they settle.

## The vco bench

The vco bench drives the same tail bits. Its holds are measured per mode and temperature end
(failure note "vco benches: the reads caught the tail bits and the swing still settling"), its
calibration steps are 30 ns for the first (the fall from code 15; sat_ok came back 20.2 ns after
it at tt -40 C, low mode, and 21.9 ns at ff 125 C, high mode) and 20 ns for the others (13.2 ns
at most in the six runs of the failure note), and it no longer runs the segments and the run that judged no
row (K, the fine range in the transient, the cross-temperature case). A 20 ns first step, tried
on 2026-12-22, read code 8 as a fail at tt -40 C, low mode (failure note "vco benches: a 20 ns
calibration step with the tail bits driven as the logic does (not adopted)").

## Runs

All runs were made on 2026-12-22 with `nice -n 19`, one ngspice a run and at most two at once.
Run folders are under build/vruns/ (SIGNOFF_DIR). "Before" is commit 871fa12, run from a copy
made by `git archive`. The check's runs used the code of commit 46dfe0e; later commits changed
only docstrings and docs. fin_s1 and fin_s2 ran the code of c4c6bea, which then had the stiff
bits built in; it is the same as `--stiff-tail` now. Figures are the drift of each mode
(core_drift_deg is the high mode's, the larger), the held codes, the latest sat_ok edge of the
trial at 14 (sar_last_edge_MODE_ns, against 34 / 50 ns) and the CPU minutes the bench printed.

| run | command | time | drift high / low (deg) | codes | edge high / low (ns) | CPU min |
|---|---|---|---|---|---|---|
| base_s1 | `python3 benches/vco_mm.py --corner ss --seed 1` (871fa12) | 16:23-16:30 | 1.574 / 0.061 | 12 / 12 | | 7.5 |
| base_s2 | the same, `--seed 2` | 16:30-16:38 | 1.543 / 0.004 | 12 / 12 | | 8.3 |
| base_s3 | the same, `--seed 3` | 16:38-16:46 | 1.464 / 0.011 | 12 / 12 | | 8.0 |
| base_s4 | the same, `--seed 4` | 17:02-17:09 | 1.616 / 0.017 | 12 / 12 | | 7.1 |
| base_s5 | the same, `--seed 5` | 17:11-17:19 | 1.410 / 0.026 | 12 / 12 | | 7.7 |
| base_s6 | the same, `--seed 6` | 17:11-17:19 | 1.555 / 0.012 | 12 / 12 | | 7.8 |
| slow_s1 | `python3 benches/vco_mm.py --corner ss --seed 1` | 16:45-16:51 | 1.709 / 0.060 | 12 / 12 | 26.4 / 41.3 | 6.3 |
| slow_s2 | the same, `--seed 2` | 16:46-16:53 | 1.614 / 0.004 | 12 / 12 | 26.1 / 39.4 | 6.6 |
| slow_s3 | the same, `--seed 3` | 16:51-16:58 | 1.551 / 0.011 | 12 / 12 | 24.9 / 36.7 | 6.4 |
| slow_s4 | the same, `--seed 4` | 16:53-16:59 | 1.592 / 0.015 | 12 / 12 | 25.4 / 35.8 | 5.9 |
| slow_s5 | the same, `--seed 5` | 16:58-17:02 | 1.482 / 0.027 | 12 / 12 | 25.4 / 36.2 | 4.4 |
| slow_s6 | the same, `--seed 6` | 16:59-17:03 | 1.626 / 0.012 | 12 / 12 | 25.5 / 37.5 | 4.6 |
| slow_s4b | `--seed 4` again, beside base_s4 (the same load) | 17:06-17:11 | 1.592 / 0.015 | 12 / 12 | 25.4 / 35.8 | 5.0 |
| fin_s1 | `--seed 1 --stiff-tail` (checks of 22 / 40 ns) | 16:26-16:30 | 0.261 / 0.015 | 12 / 12 | 14.8 / 28.9 | 4.8 |
| fin_s2 | the same, `--seed 2` | 16:30-16:36 | 0.272 / 0.001 | 12 / 12 | 14.4 / 27.0 | 5.3 |

In the seven check runs, every trial at 14 passed and every trial at 15 failed (searched_MODE =
0). For the same seeds, the check reads the high mode's drift -0.02 to +0.13 deg from the
search's (+0.135, +0.071, +0.087, -0.024, +0.072, +0.071 for seeds 1 to 6). The low mode's reads
within 0.002 deg. Before its trial at 15, the check has held code 14 for 34 ns, coming from above;
the search has held it for 30 ns, coming from 12. Seeds 1 to 6 read 1.48 to 1.71 deg with the
check and 1.41 to 1.62 with the search, against the row's 5 deg; CI a205d8a read 1.28 to 1.66
over its 20 samples. The CPU minutes follow the machine's load. Seed 4 was run with the search and
with the check side by side, under the same load: 7.1 against 5.0 CPU-minutes (70 %; the step
count gives 69 %).

Runs of 2026-12-23 (at most two ngspice at once, on a machine shared with other benches):

| run | command | time | drift high / low (deg) | codes | swing change at the read, high / low (%) | CPU min |
|---|---|---|---|---|---|---|
| mmhold | `build/exp/mmhold.py --seed 1`, check first, then a 50 / 40 ns hold read from each point (4460143) | 00:50-00:57 | table in The hold | 12 / 12 | | 2.1 / 1.5 |
| mm4 | `signoff sim -j 2 --samples 4 --corner ss signoff/ditmo.toml vco_mm` (e442739: check first, 25 / 12 ns hold) | 01:29-01:35 | 0.020-0.023 / 0.001-0.011 | 12 / 12 | -1.21 to -1.34 / -4.08 to -4.17 (LATE) | 2.2-2.4 |
| m_s1 | `python3 benches/vco_mm.py --corner ss --seed 1` (the hold first, 40 ns, then the check) | 01:41-01:44 | 0.0112 / 0.0029 | 12 / 12 | -0.010 / -0.019 | 2.9 |
| mm3 | `signoff sim -j 1 --samples 3 --corner ss signoff/ditmo.toml vco_mm` (7941b04) | 01:46-01:53 | 0.0099-0.0112 / 0.0009-0.0029 | 12 / 12 | -0.002 to -0.010 / -0.010 to -0.019 | 2.3-2.4 |

In mm4, m_s1 and mm3 every check passed 14 and failed 15 (searched_MODE = 0).
