# inj: a bench run mixed two versions of the VCO core

Seen: benches/inj.py at tt (build/runs/inj_tt, 01:26 to 01:37). The low mode's phase-response
points covered only 0 to 1.9 rad and 5.9 to 6.3 rad of tank phase instead of the whole cycle: the
VCO ran at 4.0246 GHz between the pulses against 4.0359 GHz in the free run whose f0 set the pulse
spacing, 11 MHz apart, while the high mode's runs agreed within 0.1 MHz.

Cause: each ngspice run wrote its cells from analog/ at its own start, and vco_core.sp was
rewritten at 01:34, between the free runs and the low mode's phase runs. The template runs, at
df = 0 from the old f0, would have sat outside the lock range.

Fix: the bench writes one snapshot of the cells at its start (build/runs/inj_<corner>/
cells_snapshot.spice) and runs every deck on it; the CSV header names the core's digest.
The run was stopped and repeated from the start.

Run: build/runs/inj_tt (first run, stopped at 01:38).
