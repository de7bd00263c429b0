# vco: the tanks' common mode settles in 3 to 5.5 ns after a swing step, not within 1 ns (OPEN)

- Seen: after a differential charge kick of 60 fC (a swing step of +14 to +25 %) at the calibrated
  tail code, the tanks' cycle-averaged common mode rose 3 to 13 mV, peaked after ~1.2 ns and came
  back within 1 mV in 3.1 ns (high mode) and 4.5 ns (low mode) at tt, 25 C, and in 5.5 ns at
  ss, -40 C, with a small undershoot (< 1 mV) and no ringing.
- Cause: the common mode follows the swing, and the swing recovers through the tail's 3 pF
  capacitor (the NMOS pulses charge it until the tail current balances them) while the gates
  follow the tank's common mode through RB CB (2 kohm, 4 to 6 pF).
- Fix: none yet. Candidates: a smaller tail capacitor (3 pF is 9 ohm at 6.0 GHz against the
  NMOS's 40 ohm), a smaller RB. Each moves the start-up gain and the saturation margin and needs
  the corner runs again.
- Runs: benches/vco.py --corner tt and --corner ss --temp -40 (build/runs/vco_tt_25,
  build/runs/vco_ss_-40, 2026-12-21 01:34-01:41), figures cm_settle_*_ns and cm_kick_*_mv.
