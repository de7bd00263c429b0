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
