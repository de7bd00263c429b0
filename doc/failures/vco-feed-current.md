# vco: tail feed at a fifth of its design current

- Seen: the tail diode's feed (a PMOS of 30u/0.5u on vbp, meant to carry 94 uA) gave 21 uA; with the
  detectors' standing steal above it the tail switched off and the core sat dead (op: tg1 0.11 V).
- Cause: two things. The enable PMOS sat between the feed and the 0.29 V tail gate, so it had only
  0.6 V of gate drive; and a single 30u finger carries 22 uA where the 16u reference finger carries
  52 uA (isolated check: 30u ng=1 22 uA, 16u 52 uA, 32u ng=2 103 uA, 4u 14 uA).
- Fix: enable switch moved to the supply side of the feed; every device mirrored from vbp or vbn
  uses the reference's finger width (16u), or a whole multiple of it.
- Run: dev op deck through benches/vco.py's deck, tt, 25 C (build/runs/vco_dev/op_tt_hi) and an
  isolated mirror deck (build/runs/vco_dev/char).
