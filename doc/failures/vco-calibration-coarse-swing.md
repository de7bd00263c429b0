# vco: calibrated at coarse 16, one code into triode at coarse 0, tt -40 C (OPEN)

- Seen: tt, -40 C, high mode: the calibration (coarse 16) stopped at code 13 (15 mV from triode)
  and backed off to 11 (42 mV). Moved to coarse 0 at that code, the swing rose from 0.42 to
  0.47 V and the NMOS margin fell to -1.4 mV: sat_margin_mv = -1.4.
- Cause: the tank resistance, and with it the swing for a given current, rises ~12 % from coarse
  16 to coarse 0; the calibration runs before the coarse search; when cold the detector trips
  only ~15 mV from triode, and two codes of one half unit are 6 % of the current at code 11.
- Fix: not done. Candidates: calibrate after the coarse search (sequencer), a larger back-off at
  high codes, or a detector reference that trips ~30 mV from triode when cold as well.
- Run: benches/vco.py --corner tt --temp -40 (build/runs/vco_tt_-40, 2026-12-21 02:12-02:21).
