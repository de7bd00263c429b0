# vco: one tail base does not suit ff at -40 C and at 125 C

- Seen (high mode, coarse 16): with the tail at (25 + 2 code) half units, ff, 125 C calibrated to
  code 0 (swing 0.18 V, margin 113 mV; the detector tripped ~85 mV from triode), while at ff, -40 C
  code 0 already sat in triode (margin -10 mV at coarse 0, -3 to -7 mV in the low mode). At ff,
  125 C the oscillation needs about 24 half units and the devices near triode at about 28; at
  ff, -40 C the bound is reached at about 24; ss, -40 C needs about 39, tt about 31.
- Cause: the swing for a given current grows when cold (steeper weak inversion, larger gm/ID) and
  the bias_beta unit grows too (it follows |Vthp| / R), while hot the gain at the bound is low
  (gm/ID x Vth / (1 + Av) falls with Vth), so the window between start-up and the bound is only
  about 15 % of the current at ff, 125 C; the detector's early trip there narrows it further.
- Fix: (13 + code) half units, 7 more in the high mode (20 + code); one half unit a code, so that
  the two-code back-off at ff, 125 C stays alive and ff, -40 C has codes below its bound. With the
  detector's hot trip raised (note "the saturation detector trips 10 mV from triode when cold, 85 mV when hot"): ff 125 C calibrates to codes
  5 / 4 (high / low mode, swing 0.18 / 0.23 V, margin 60 / 53 mV), ff -40 C to 3 / 1 (margin
  12.7 mV); ss -40 C reaches code 14 in both modes (no code to spare at the top).
- Runs: benches/vco.py --corner ff --temp 125 and --temp -40 (build/runs/vco_ff_125,
  build/runs/vco_ff_-40, first runs 2026-12-21 01:42-01:51, last 02:12-02:29), --corner ss
  --temp -40 (build/runs/vco_ss_-40, 02:20-02:28).
