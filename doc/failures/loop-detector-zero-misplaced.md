# loop: the ten-cycle runs read every decision early: the divided edge was not at the detector

- Seen: benches/loop.py --corner tt --no-jitter --reuse (build/runs/loop_tt, 2026-12-23 01:00 to
  01:23 UTC, first form of the two runs). The probes put the divided edge 1458 ps (6.0 GHz) and
  1652 ps (4.0 GHz) after the sampler's clock at codes 16 and 32, far beyond the DTC's 400 ps.
  With the injected edges moved by whole VCO periods and the DTC trimmed onto the inputs' crossing,
  every run read bb_late 0 in all ten cycles, and at 6.0 GHz win_early in nine or ten of them,
  while the sampler's inputs crossed within -10 to +8 ps of its clock.
- Cause: two. The divider starts in any of its states, so its edge sits anywhere in the reference
  period (in the product the acquire brings it to the detector, calibration step 2). And the
  sense amplifier decides after its clock edge: at tt its flip is the div_clk pin 334 ps before
  the clock (model/fit_tt.json) while its inputs cross 417 ps after the pin (main branch, measured
  in the deck), so a crossing at the clock edge is 83 ps early for the decision.
- Fix: the bench shifts the injected edges by the whole VCO periods that bring the divided edge
  within half a period of the zero (the tank's phase at the pulses is unchanged, less the
  free-running drift over the added delay) and trims the DTC for the rest (benches/loop.py, align).
  The aperture first came from the tt fit scaled with the DTC's delay (83 ps at tt, 61.6 ps at ff);
  at ff both runs of each mode still read late in every cycle (build/runs/loop_ff, 01:24 to 01:46
  UTC, divided edge +7.7 and -1.7 ps from that zero at 6.0 GHz), so the bench now measures it at
  the corner: sa_offset_ps of benches/bbpd_decide.sp, bbpd alone (Bench.aperture).
- Seen next (2026-12-23, the tanks' common mode carried, doc/failures/loop-tank-cm-start.md):
  with the aperture measured, the +e and -e runs still sat early of the zero. tt
  (build/runs/loop_tt_cm): the pair's mean over eight cycles -4.0 ps at 6.0 GHz and -6.7 ps at
  4.0 GHz, so at 4.0 GHz both runs read early in all ten cycles and lock_sign failed; ff 4.0 GHz
  (build/runs/loop_ff_f1) -6.0 ps; ss 4.0 GHz (build/runs/loop_ss_f1) -3.9 ps, where the +e run
  read late in 3 of 10 cycles. The decisions followed the divided edge's measured side of the
  zero to within about 1 ps in every run.
- Cause: the divided edge carries a four-cycle pattern of 7 to 12 ps peak to peak (the /4 stages;
  for example +5.5, +0.7, -5.3, -0.1 ps at ss, 4.0 GHz) and moves under injection (review C4),
  while the probe reads one free-running edge.
- Fix: a whole-deck run of four cycles (one pattern) from the prediction (MODE_trim) measures the
  miss under injection, and the DTC is moved by it on its curve before the pair, as the logic's DTC
  search trims it in lock; lock_sign reads most of the ten decisions of each run, not the first.
  A first form (the pair, then the pair again where it did not straddle the zero) worked at ff,
  4.0 GHz (miss -5.98 ps; after it +4.2 / -3.8 ps and decisions 10 of 10 late at +e, 0 of 10 at
  -e) but missed ss, 4.0 GHz, where the pair's +e mean was +0.1 ps, and costs two runs more
  where the trim run costs about half of one.
