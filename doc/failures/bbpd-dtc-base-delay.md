# bbpd: DTC base delay of 1.6 ns at tt (off-state varactor load)

Seen: the first bbpd (4 coarse inverter pairs, varactor units W/L = 0.65/0.13 um on each middle
node, window RC on the clock side) had 1620 ps from the ref_clk edge to the main sampler clock at
code 0, tt; each coarse stage took ~280 ps with every code bit off. At ss that would have put the
sampling near the falling ref_clk edge that retimes the outputs.

Cause: at L = 0.13 um a switched-off NMOS varactor (source/drain at vdd) keeps most of its load:
overlap and fringe do not switch. The unit test put the off-state at ~70 % of the on-state delay at
L = 0.13 um and ~20 % at L = 1 um (same gate area).

Fix: long-channel units (W/L = 0.15/0.57 um) and two coarse stages instead of four, half the LSB
on each node: code 0 went to 540 ps at tt (main clock), with the coarse range kept at ~320 ps ff.

Runs: build/runs/bbpd/quick_tt (first design, 1620 ps), build/runs/bbpd/var/{tt,ss,ff} (varactor
on/off delay against L), build/runs/bbpd/probe_tt (after the fix, printed by
build/runs/bbpd/probe.py tt 0,0,1).
