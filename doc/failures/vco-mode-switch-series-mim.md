# vco: the high mode lost to the low mode behind 1 pF mode switches

- Seen: the first 1.2 nH core, started with a kick in the low mode's pattern while set to the high
  mode, kept the low mode: mode purity -31.9 dB (high mode), +75.8 dB (low mode).
- Cause: each mode switch is an NMOS behind two MIM capacitors. With 1 pF a side and a 40 um switch
  (16 ohm), Sy in the low mode's pattern was a 0.5 pF capacitor of Q ~ 6 between a1 and b2: it
  lowered the low mode's frequency but added little loss, and the low mode has the higher tank
  resistance (450 against 320 ohm).
- Fix: 2 pF a side and a 12 um switch (~50 ohm at every corner), near the resistance that gives
  the series branch its largest parallel conductance at the unwanted mode (R = 1 / (w C / 2)).
  Purity 65.5 dB (high) and 68.5 dB (low) at tt.
- Run: benches/vco.py --corner tt, build/runs/vco (2026-12-21 00:44, then 00:54).
