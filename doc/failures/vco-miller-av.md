# vco: gate coupling gain far below the CB divider (first cut)

- Seen: the first vco_core (CB_p = 1.2 pF, CB_n = 0.8 pF, PMOS 900u, NMOS 450u) oscillated at 8.0 GHz
  with 55 mV of swing; AC at the rest point gave Av_p = 0.39, Av_n = 0.49 and a loop gain of 0.95.
- Cause: the gate of each class-C device moves opposite to its own drain, so its Cgd counts about
  (1 + 1/Av) times; with the overlap capacitance of the wide devices the effective gate load was
  ~1.9 pF on the PMOS, not the 0.26 pF the op-point Cgg suggested.
- Fix: CB sized against the measured effective gate load (CB_p 6.9 pF, CB_n 5.0 pF now, Av ~0.82 / 0.86),
  fixed tank capacitance moved into the gate networks.
- Run: dev AC deck of the tank at the rest point, tt, 25 C (build/runs/vco_dev, not kept).
