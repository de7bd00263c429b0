# vco: calibrated at coarse 16, one code into triode at coarse 0, tt -40 C

- Seen: tt, -40 C, high mode: the calibration (coarse 16) stopped at code 13 (15 mV from triode)
  and backed off to 11 (42 mV). Moved to coarse 0 at that code, the swing rose from 0.42 to
  0.47 V and the NMOS margin fell to -1.4 mV: sat_margin_mv = -1.4.
- Cause: the tank resistance, and with it the swing for a given current, rises ~12 % from coarse
  16 to coarse 0; the calibration runs before the coarse search; when cold the detector trips
  only ~15 mV from triode, and two codes of one half unit are 6 % of the current at code 11.
- Attempt 1 (reverted): the detector's standing current into qn (XMQB) 6u -> 6.8u wide, 3.5 -> 3.9 uA: the
  comparator's trip, as current into qn at DC, falls from 1.10 to 0.62 uA at tt, -40 C (0.96 to
  0.51 at ss, -40 C; 1.69 to 1.27 at tt, 25 C; 2.58 to 2.28 at ff, 125 C), so sat_ok falls ~30 mV
  from triode when cold. Code 13 now fails at tt, -40 C; the calibration holds 10, and the least
  margin is 21.4 mV (coarse 0), with sat_ok low there. ss, -40 C: 58.9 mV (low mode, code 12);
  ff, -40 C: 12.4 mV (high mode, code 2, coarse 0); tt, 125 C: 34.5 mV; ss, 125 C: 60.8 mV;
  ff, 125 C: 16.8 mV (ss and ff at -40 C with the bench as it stands, the others with earlier
  versions of it, see the runs).
- Attempts: XMQB 7.2u (trip 0.39 uA at tt, -40 C, 0.28 uA at ss, -40 C: too near zero for the
  mismatch of a 3.9 uA difference); calibration after the coarse search, or a larger back-off at
  high codes (both the sequencer's, not tried).
- Runs: benches/vco.py --corner tt --temp -40 before (build/runs/vcod/base_tt_m40, 2026-12-21
  06:00-06:10; -1.42 mV) and after (build/runs/vcod/D_tt_m40, 06:44-06:55; 21.4 mV); --corner
  ss / ff --temp -40 (build/runs/vcod/L_ss_m40, L_ff_m40, 07:57-08:12); --corner tt --temp 125
  (E_tt_125, 06:55-07:07); signoff sim ... vco --corner ss (07:14-07:28) and ff (07:28-07:41); the
  trip currents from a DC sweep of a current into qn (build/runs/vcod/exp/trip.py).
- Reverted: in the loop's tank deck at ss, 125 C, 6.0 GHz, the core with XMQB 6.8u calibrated
  tail code 5, where the oscillator had stopped and sat_ok stayed high on the dead core (loop
  bench, build/runs/loop_ss/hi_tail, 2026-12-21 06:47). The loop's runs at ss were made on the
  core with XMQB 6u, which calibrates code 12 there. Still open: the calibration needs a floor
  (sat_ok means nothing on a stopped core) before the more sensitive trip can return.
- Attempt 2: the amplitude calibration (sequencer step 0) at coarse 0, the code of the largest
  swing (ditmo_pkg COARSE_AMP: coarse 0 at reset and on every entry to step 0; the search still
  starts at 16); the vco bench calibrates at coarse 0 and reads its rows at the same codes as
  before, the loop bench's tank-deck calibration too. The held codes fall by up to 3 (high mode:
  11 -> 8 at tt, -40 C; 12 -> 10 at tt, 125 C; 3 -> 1 at ff, -40 C; 5 at ff, 125 C and 12 at ss as
  before; low mode at ff, -40 C: 1 -> 0, the floor). sat_margin_mv: tt, -40 C 34.4 (was -32.3);
  tt, 125 C -11.3 (-46.2); ff, -40 C 31.4 (-12.6); ff, 125 C -29.4 (-29.4); ss, -40 C 50.9 (59.2);
  ss, 125 C 58.2 (42.2).
- Cause of the misses left: the bench reads coarse 0 24 ns after 8 ns at code 15 (swing ~1.2 V),
  and hot the swing is still coming down there, sat_ok low at the read. Held 80 ns at coarse 0
  (high mode), the margin read at 32 / 48 / 88 ns: tt, 125 C, code 10: -11.3 / 50.1 / 55.6 mV
  (code 12, calibrated at coarse 16: -46.2 / 22.8 / 29.7); ff, 125 C, code 5: -29.4 / 51.4 / 57.3;
  tt, -40 C, code 8: 34.4 / 46.9 / 46.4 (code 11: -32.3 / 2.6 / 1.8, sat_ok low); ff, -40 C,
  code 1: 31.4 / 45.7 / 47.2 (code 3: -12.6 / 11.3 / 12.8); coarse 31, tt, 125 C, code 10: 84.4 /
  150.2 / 154.1. Settled, the calibration at coarse 16 keeps 1.8 mV at tt, -40 C, the one at
  coarse 0 46.4 mV or more; the figures at 125 C were read before the swing settled.
- Also seen: the segments at coarse 16 now follow a switch from coarse 0 (and from the last trial
  code): the swing dips, to 0.02 V at tt, 125 C and 0.14 V at tt, -40 C at the end of the 25 ns
  settled segment, and is back ~40 ns after the switch; swing_MODE_v, k_amfm_MODE_mhz (normalised
  by it) and the kick's response are read in the dip.
- Open: the coarse 0 and 31 runs held to a settled swing (the read at 64 ns is within 0.5 mV of the
  one at 88 ns above), and the settled point at coarse 16 read after the switch has settled.
- Not adopted (reverted; the change is kept as a patch outside the repository): at ff, -40 C the
  low mode's calibration at coarse 0 ends at code 0, the floor, with nothing left below it, and
  the calibration at another code than the one the VCO settles at leaves every later run (the vco
  bench's settled point, vco_mm's hold, the loop bench's tank-deck runs started from the
  calibration's slow-node levels) with a coarse switch to settle first; none of those benches
  has been run on it. The settled reads above show the calibration at coarse 16 keeping its
  margin once the swing has settled (1.8 mV at tt, -40 C the least): attempt 3 is the bench's
  read.
- Runs (attempt 2, 2026-12-21): SIGNOFF_DIR=build/runs/cal0/CORNER_TEMP python3 benches/vco.py
  --corner CORNER --temp TEMP at tt 125 and -40 (18:39-18:55), ff 125 and -40 (18:57-19:08), ss -40
  and 125 (19:09-19:22); the held runs by build/runs/cal0/exp/c0_long.py (19:07-19:31); the logic
  bench (python3 tb/run.py): 66 of 66 pass.
- Attempt 3 (the bench's read; calibration at coarse 16 as committed, circuit unchanged): the
  coarse 0 and coarse 31 runs hold the calibrated code 56 ns (was 24) in the high mode and 72 ns
  (was 36) in the low mode, read 64 and 80 ns after the start. Settled check: the swing over the
  last 2 ns before the read against the 2 ns before that; more than 0.1 % apart prints a LATE line
  and the figures are still printed. New figures per run: sat_margin_MODE_cK_mv, sat_ok_MODE_cK_v,
  swing_MODE_cK_v, swing_change_MODE_cK_pct.
- The low mode's hold: held 112 ns (build/runs/vsettle/exp/hold.py, the bench's start), the swing
  changed less than 0.1 % a window from 50 to 58 ns after the start at tt 125 and -40 C, ss 125 C
  and ff 125 and -40 C. At ss -40 C, coarse 0, code 12 it rings ~8 ns a period, 0.1 to 0.3 % a
  window until ~76 ns (margin 60.6 +-1 mV); at 80 ns +0.03 %. High mode at 64 ns: 0.05 % at most.
- sat_margin_mv (new bench): tt 125 C 24.0 (was -46.2), tt -40 C 2.0 (-32.3), ff 125 C 40.7
  (-29.4), ff -40 C 12.5 (-12.6), ss 125 C 50.5 (42.2), ss -40 C 60.6 (59.2). The least each: tt
  125 C the settled point at coarse 16 (high mode, code 12; coarse 0 29.5); tt -40 C coarse 0,
  high mode, code 11, sat_ok low at the read; ff 125 C and ss -40 C coarse 0, low mode; ff -40 C
  coarse 0, high mode, code 3; ss 125 C the settled point, low mode (coarse 0 52.5).
- LATE: coarse 31, high mode, at ff 125 C (+0.11 %, swing 0.14 V, margin 151.6 mV) and ss 125 C
  (+0.12 %, 0.12 V, 266.2 mV): hot, coarse 31 is still coming back up at 64 ns.
- Left: tt -40 C, 2.0 mV on a settled swing (1.8 mV held to 88 ns), sat_ok low at coarse 0: code
  11, held by the calibration at coarse 16, runs 2 mV from triode at coarse 0 (the cause above).
  The settled point at coarse 16 (segment cal) is read 25 ns after the calibration's last trial;
  where that trial was code 15 and failed (tt 125 C high mode, ss 125 C low mode) the swing still
  falls 5 and 3 % a window at the read (margin 24.0 and 50.5 mV and rising, sat_ok low there), and
  swing_MODE_v and the segments after it start from that swing.
- Runs (attempt 3, 2026-12-21): held runs 19:31-19:41; SIGNOFF_DIR=build/runs/vsettle/CORNER_TEMP
  python3 benches/vco.py --corner CORNER --temp TEMP at tt 125 and -40 (19:40-19:56), ff 125 and
  -40 (19:57-20:10), ss 125 and -40 (20:09-20:24), two at a time: bench_minutes 12.2 to 14.7, of
  which the coarse 0 and 31 runs 3.8 to 4.4 minutes. The committed bench (HEAD's benches/vco.py,
  build/runs/vsettle/base, tt 125 and -40, 20:22-20:37): 11.3 and 12.5 minutes, its coarse 0 and
  31 runs 2.4 and 2.7 minutes (1.6 to 1.9 minutes added a corner-temperature), sat_margin_mv -46.2
  and -32.3 as in CI.
