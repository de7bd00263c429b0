# vco: at -40 C the low-mode amplitude loop cycles and the start-up gain falls below 2 (OPEN)

- Seen: benches/vco.py --corner tt --temp -40: low mode, coarse 16, fine 32, the swing cycles
  between 0.27 V and 0.56 V (period ~10 ns) after 70 ns; at coarse 0 and 31 it collapses to
  0.11-0.14 V with the tail at 1.0-1.2 mA; sat_margin_lo = -20 mV. startup_gain = 1.91 (high mode,
  coarse 31). At 25 C the same bench passes every row (startup 2.05, margin +52 mV).
- Cause (from the waveforms): in the low mode the steal may take the whole 50 uA feed (cap 50 uA,
  feed 50 uA without the high-mode extra), so the tail diode can run dry; its node (20 pF of tail
  gate) then recovers at a few uA and the loop relaxes instead of settling. Cold makes the detector
  steeper (smaller n kT/q), raising the loop gain. The start-up gain loses to the cold devices' gm
  against the same tank loss.
- Fix: not done. Candidates: cap the steal below the low-mode feed (or one feed for both modes),
  a shorter tail (L 0.26u: a quarter of the gate capacitance) with its own diode, and more rest
  current or Av for the high-mode start-up gain.
- Run: benches/vco.py --corner tt --temp -40 (build/runs/vco_tm40/vco).
