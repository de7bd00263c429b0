# loop: a 50 ps step on a fine-bank bit stopped the whole deck

- Seen: benches/loop.py at tt, the 6.0 GHz lock run of the whole deck (cells of 02:24,
  build/runs/loop_snap1/hi_lock): "Timestep too small" at 1.78 ns, at the node fb5 of a fine-bank
  bit inverter, just after the tracking filter's outputs came up at the first clk_lg edge.
- Cause: d_cosim holds its outputs at 0 until the first clock event, then the dac_bridge stepped
  every fine bit to the placed code with 50 ps edges, into bit inverters sized large so that the
  bank's control node is an AC ground.
- Fix: 0.5 ns edges on the bridge that drives the bank bits (the code moves at most once in 4 us),
  and the placed code compiled in as the filter's reset value, so it holds from the first clk_lg
  edge (1.3 ns) rather than from the first load (17 ns), before the injection starts at 2 ns.
- Run that shows it: the same deck with 0.5 ns edges ran through 6 ns (build/runs/loop_snap1/hi_lock_t).
