# vco: amplitude loop killed the oscillation after the start-up overshoot

- Seen: with the tail gate fed from vbn through 2 kohm and no limit on the detector current, the
  start-up overshoot pulled the tail gate from 0.28 V to 0.21 V, the swing fell to 5 mV and the core
  restarted 20 ns later (squegging); with 5 kohm the loop instead took > 60 ns to settle.
- Cause: an unbounded detector current against a slow, high-impedance tail gate (~20 pF).
- Fix: the tail gate is a diode fed by vbp units (lower impedance than 5 kohm) and the detector's
  steal is capped by a vbn-biased device below the feed, so the tail never falls below about a fifth
  of its start-up current (see also vco-detector-memory for the loop's second slow node).
- Run: dev transient decks, high mode, coarse 15, fine 32, tt, 25 C (build/runs/vco_dev, not kept).
