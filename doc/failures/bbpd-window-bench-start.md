# bbpd_window: a test cycle from a low operating point, a guess cycle at the sampler clock

**Seen.** Two of the steps that shortened the window bench (2026-12-23, standalone runs of
benches/half_slip.py at tt):
- Each bisection trial run as one reference cycle from an operating point with both clocks low
  placed the main flip at 463.5 ps (6.0 GHz) and 382.0 ps (4.0 GHz), against 459.1 and 377.2 ps
  from the deck with a preset cycle before each trial.
- A guess cycle with its edge at 380 ps, as the old deck's, gave a branch step te - tm of 66.4
  ps at 6.0 GHz where the window is 57.0 ps, so an 8 ps bracket about it would have missed.

**Cause** (reasoned, not probed). The StrongARM's tail node charges through the input pair
during precharge, the last part below threshold, so its voltage at the clock edge depends on how
long the precharge lasted: an operating point with the clock low is an endless precharge, a running
detector's lasts one reference low phase (2 ns). At 380 ps the early branch's input crosses vdd/2
about 36 ps after the sampler clock, inside the clock edge's kickback, so its crossing time moves;
with the edge at 100 or 20 ps the steps agree within 0.01 ps.

**Fix.** Every transient starts from an operating point with ref_clk and div_clk high (the
samplers evaluating, tail at vss), ref_clk falls at 0.2 ns and the first test edge follows 2 ns
later: main flips 458.9 and 377.4 ps. The guess edge sits at 20 ps, so that dm, de and dl cross
vdd/2 at least 150 ps before the clock at tt, ss, ff, ss -40 C and ff 125 C: the branch steps then
lie 0.25 ps below to 4.2 ps above the bisected W (4.2 at ss -40 C, 4.0 GHz; at most 2.3 ps at tt,
ss and ff).

The operating point does not fix the samplers' latches (with the clock high either state solves),
so the first half-slip cycle follows a cycle that sets its flag, not the operating point (one run
read win_early low there).
