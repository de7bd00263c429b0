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
