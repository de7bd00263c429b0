# vco: low-mode amplitude loop rings and is slow; at -40 C margin and start-up gain fail (OPEN)

- Seen: benches/vco.py --corner tt --temp -40 (build/runs/vco_tm40c/vco): sat_margin_lo = -44 mV
  (low mode, coarse 0, still swinging 0.40-0.59 V after 25 ns), startup_gain = 1.91 (high mode,
  coarse 31). At 25 C the same bench passes (build/runs/vco_t25c/vco) but the low-mode runs at
  coarse 0 and 31 still ring by +-0.05 V at their end. An earlier version with a smaller low-mode
  feed (50 uA) sat in a relaxation cycle at 25 C (swing 0.29-0.45 V, ~12 ns period); a 15 ns
  measurement had hidden it (margin read +52 mV, then -21 mV with 25 ns runs).
- Cause (from the waveforms): the tail gate carries ~20 pF (tail 2560u/0.5u) and is driven by a
  diode whose current the steal pulls down to 10-15 uA in the low mode, so its pole sits at a few
  MHz while the exponential (sub-threshold) detectors give a loop gain of 10-20; cold makes the
  detectors steeper. The start-up gain falls with the cold devices' gm against the same tank loss.
- Fix: not done. Candidates: a tail of L 0.26u (a quarter of the gate capacitance) with its own
  diode, a degenerated steal mirror to make the detector gain linear, and more rest current or Av
  for the high-mode start-up gain.
- Run: benches/vco.py --corner tt --temp -40 and --corner tt (25 C), build/runs/vco_tm40c, vco_t25c.
