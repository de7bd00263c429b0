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
  free-running drift over the added delay), trims the DTC for the rest, and places the zero 83 ps
  after the inputs' crossing, scaled with the DTC's delay at the corner (benches/loop.py, align and
  SAMPLER_APERTURE_TT). The aperture at ss and ff is scaled, not measured.
