# vco: a tail code calibrated hot takes the cores into triode cold (OPEN)

- Seen: calibrated at 125 C and read at -40 C with that code, the high mode goes into triode:
  at tt (code 12) the swing at coarse 0 is 0.48 V and the NMOS margin -9.6 mV (+26.5 mV at coarse
  16, sat_ok low), the low mode (code 8) keeps +4.0 mV with sat_ok low; at ff (code 8) -41.2 mV at
  coarse 16 and -58.5 mV at coarse 0 (0.47 and 0.50 V). The other way, calibrated at -40 C and
  read at 125 C, the high mode's swing falls: 0.26 V at tt (margins +54.6 / +94.2 mV), and at ss
  (code 12) and ff (code 2) the oscillation nearly stops (0.057 and 0.018 V, sat_ok low at ff).
- Cause: at the same code the high mode runs 18 % more current at -40 C than at 125 C (1.90 against
  1.61 mA at coarse 16, tt; +34 % at ff) and a 55 % larger swing (0.44 against 0.28 V), more than
  the bound moves: the unit (|Vthp| / R) does not follow the bound closely enough over 165 K.
- Fix: none yet. sat_ok falls in the case, so the hold watch flags it and, with its register
  bit set, reruns the calibration. Candidates: a tail unit with less fall over temperature
  (bias_beta), a floor on the code, or a larger back-off when calibrated hot (sequencer).
- Runs: benches/vco.py --corner tt --temp 125 (build/runs/vcod/E_tt_125, 2026-12-21
  06:55-07:07: the cross-temperature run at -40 C) and --temp -40 (build/runs/vcod/D_tt_m40,
  06:44-06:55: the run at 125 C); signoff sim signoff/ditmo.toml vco --corner ff (07:28-07:41);
  benches/vco.py --corner ss and ff --temp -40 (build/runs/vcod/L_ss_m40, L_ff_m40, 07:57-08:12).
