# vco: amplitude loop in a relaxation cycle (low mode)

- Seen: low mode, coarse 16, fine 32: the swing cycled between 0.23 V and 0.50 V with a period of
  ~18 ns and never settled; with a 40x detector mirror it came back with a ~15 ns period.
- Cause: the detector current arrives in short pulses at the swing peaks and is averaged on the
  mirror diode's node q; when the swing drops the pulses stop and q discharges only through the
  diode's own sub-threshold current, so the steal held on for ~20 ns after it should have stopped
  (a peak detector with a slow release inside the loop, next to the slow tail-gate pole).
- Fix: a 1.2 uA bleed into q (XMQB, vbp) so q always has ~1 ns of release, a 10x (not 40x) steal
  mirror to keep q's capacitance small, and the steal capped below the feed; the feed raised by the
  standing steal. The loop now settles in ~25 ns (high) and ~45 ns (low) without a cycle.
- Run: dev transient decks through benches/vco.py's deck, coarse 16, fine 32, tt, 25 C
  (build/runs/vco_dev/tr_tt_lo_16).
