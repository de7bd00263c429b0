# vco bench: segments shorter than the swing's ringing; K read off a transient

- Seen: K at 6.0 GHz, tt, -40 C read -14.0 MHz per unit swing at codes 10/12 and +30.1 at codes
  9/11 (detector change between the runs, nothing else in the core). Read cycle by cycle, the swing
  after a code step rang with a ~6 ns period (0.37 to 0.41 V at 6.0 GHz) and the frequency with it
  (+-3 MHz) through the 7 ns segments; after a switch to coarse 31 the frequency was still moving
  8 ns later (5.81, 5.75, 5.68 GHz) and the swing rose from 0.26 to 0.38 V over the last 3 ns,
  where the margins of sat_swing are read. In the low mode the kick's swing step took 12.8 ns to
  come back, against a 14 ns segment. At tt, 125 C the high mode's swing fell from 0.33 to
  0.02 V within 9 ns of the switch from coarse 0 to 31 and was 0.06 V at the segment's end, where
  its margin (255 mV) and frequency were read; after the last calibration trial (code 15) the
  swing was still coming down 15 ns later. At ss, -40 C the low mode's swing rang after the switch
  to coarse 0 with an ~8 ns period (0.56, 0.36, 0.52 V), and the 14 ns segment ended on a peak:
  -0.38 mV; with coarse 0 moved after fine 63, the switch dipped the high mode's swing to 0.22 V
  at ff, -40 C and it overshot to 0.46 V at the segment's end: -25.3 mV.
- Cause: the class-C tail capacitor closes a slow, lightly damped amplitude loop (the same one
  that sets the kick recovery); a coarse bit turning on, most likely, holds its switch half on
  until its MIM nodes discharge from vdd through 40 kohm (not probed), a heavy loss that hot, at
  the running code, nearly stops the oscillation for ~10 ns; it then grows back with tau ~6 ns.
  7 to 15 ns segments end inside these.
- Fix: the settled point 25 ns, k_dn and k_up 12 ns, coarse 0 and coarse 31 in runs of their
  own, started there (8 ns at code 15, then 24 ns at the code; 36 ns in the low mode), the kick
  segment 12 ns (high) and 16 ns (low); the cross-temperature run 20 ns at coarse 16 and 12 ns at
  coarse 0. About 3 minutes more a run. The recovery figures (swing_recover, swing_left,
  cm_settle) show what is left at a segment's end (at tt, 125 C the high mode's swing was still
  10 % off after 8.4 ns of a 9 ns kick segment, hence 12 ns from the ss runs on).
- Runs: benches/vco.py --corner tt --temp -40 (build/runs/vcod/A_tt_m40 and B_tt_m40,
  2026-12-21 06:16-06:30) and --temp 125 (build/runs/vcod/C_tt_125, stopped after the high
  mode); signoff sim signoff/ditmo.toml vco --corner ss (07:14-07:28); benches/vco.py --corner ff
  --temp -40 (build/runs/vcod/K_ff_m40, 07:41-07:55); waveforms read per 1 ns window.
