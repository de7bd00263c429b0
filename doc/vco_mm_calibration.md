# vco_mm: the calibration check, and the tail bits

This note covers how the mismatch bench (vco_mm) reaches its tail code and what that costs. The
bench judges one row, cores_locked: the peak-to-peak phase drift between the two cores over 100
cycles, at ss, for 20 seeded mismatch samples (the locked limits fix the count). Each sample runs
one transient a mode at 50 steps a cycle: a start at tail code 15, the calibration, and then a
hold of 10 ns plus ~114 cycles at the calibrated code. The last 100 cycles of the hold are read.
The vco bench's calibration was about 80 % of that time: a 4-step successive approximation with
30 ns steps.

## The check

At ss the search ends at code 14 in both modes, at -40 and 125 C: codes 8, 12 and 14 pass, and
15, the start-up code with the tail fully on, fails. That was measured with the stiff tail bits
(table below). With the bench's 20 kohm bits, the search held 12 at ss in the vco bench's runs of
the failure note "vco: calibrated at coarse 16, one code into triode at coarse 0, tt -40 C", and
in the six mismatch samples run before this change (ss, 125 C). It holds 12, two codes down. The
bench now runs the check of that result on each sample, in place of the search: a trial at 14,
then a trial at 15. The search assumes that sat_ok rises with the code, and so it ends at 14
exactly when 14 passes and 15 fails. The check's last trial is the search's last trial: code 15
after 14, for the search's 30 ns. The hold therefore starts as it does after the search. When
the check does not hold on a sample (14 fails, or 15 passes), the mode is run again with the full
search (figure searched_MODE = 1). Such a sample costs 1.6 (low mode) to 1.85 (high mode) times
a checked one, a little more than a sample cost before, and its result is the search's.

The trial at 14 comes from code 15, above it. sat_ok comes back only when the swing has fallen
near code 14's level, which sits close to the detector's trip. The tail bit that changes (bit 0)
also falls through the bench's 20 kohm into ~0.6 pF of tail-switch gates. That trial is therefore
longer than a search step: 34 ns in the high mode and 50 ns in the low mode. The trial at 15
fails within 6.1 ns.

| sat_ok after the change (ss, 125 C) | high mode | low mode |
|---|---|---|
| 15 to 14, no mismatch | back at 25.3 ns | back at 36.9 ns |
| 15 to 14, seeds 1 and 2 | 26.4, 26.1 ns | 41.3, 39.4 ns |
| 14 to 15, no mismatch | down at 6.1 ns | down at 5.6 ns |
| check trial at 14 (CHECK_NS) | 34 ns | 50 ns |

## Cost

At 50 steps a cycle, one sample was 47.1 k steps at 6.0 GHz (157 ns) and 33.3 k at 4.0 GHz
(166.5 ns), 80.4 k in all. With the check it is 30.3 k (101 ns) and 25.3 k (126.5 ns), 55.6 k in
all, or 69 % of before. CI a205d8a's 70.2 CPU-minutes for 20 samples scale to about 48.5. The
target of about 30 is not reached. The start and the hold are 25 % of the old sample and the
check's two trials 44 %, and none of these is shortened. The CPU minutes measured on this shared machine vary with its
load (5.5 to 7.1 ms a step between runs of the same deck), so the step counts are the better
measure.

## Tail bits driven as the logic drives them (--stiff-tail, not the row's)

The 20 kohm bits were measured in the failure note "vco: the edge excursion after a swing kick is
the class-C bias, not the swing detectors". They keep the tail code moving for ~12 ns after each
step, into the hold. `Bench(stiff_tail=True)`, used by vco_mm's `--stiff-tail`, drives the tail
bits with 100 ohm and 20 fF of wire, as a logic output does. The coarse and fine bits keep 20
kohm: all twelve fine inverters switched at once in 20 ps stopped trap (failure note "vco bench:
timestep too small as all fine bits switch at once"). With the stiff bits, seeds 1 and 2 drift
far less, because the code no longer moves in the hold (see the runs below): 0.26 and 0.27 deg
against 1.57 and 1.54 deg, with both modes held at 12. Whether the row should be read this
way is part of the pending question of the vco bench's tail bits. The check's trials for this
deck are 22 ns (high mode) and 40 ns (low mode) at 14 (CHECK_NS_STIFF).

sat_ok after each code step with the stiff bits, trials of 48 ns, no mismatch (the time of each
edge after the trial's code change; the tail bits settled in 0.12 to 0.42 ns):

| corner, C, mode | trial 1 | trial 2 | trial 3 | trial 4 | held |
|---|---|---|---|---|---|
| ss 125, high | 8: up 11.6 | 12: none | 14: none | 15: down 1.2 | 12 |
| ss 125, low | 8: up 13.7 | 12: none | 14: none | 15: down 1.0 | 12 |
| ss -40, high | 8: up 10.9 | 12: none | 14: none | 15: down 0.9 | 12 |
| ss -40, low | 8: up 12.5 | 12: down 5.4, up 11.6 | 14: down 6.7, up 11.2 | 15: down 0.8 | 12 |
| tt 125, high | 8: up 13.2 | 12: none | 14: none | 15: down 0.9 | 12 |
| ss 125, high, check | 14: up 13.7 | 15: down 1.2 | | | 12 |
| ss 125, low, check | 14: up 24.6 | 15: down 1.0 | | | 12 |

## The vco bench

The vco bench is unchanged. Every one of its decks is the same as before, line for line. This was
checked by writing the decks of both versions (calibration, coarse 0 and 31, cross-temperature,
purity and AC) without running them. Its calibration step stays 30 ns. With the stiff bits and
20 ns steps, the low mode at tt, -40 C read code 8 as a fail, and sat_ok rose 0.2 ns after the
trial's end (failure note "vco benches: a 20 ns calibration step with the tail bits driven as the
logic does (not adopted)"). Its cost is therefore unchanged.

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
