# vco bench: timestep too small as all fine bits switch at once (ff, -40 C, low mode)

- Seen: signoff sim signoff/ditmo.toml vco --corner ff, 2026-12-21 07:28-07:41: at ff, -40 C the
  low mode's transient stopped at 200.07 ns, the step from fine 0 to fine 63 (all six bits and
  both banks at once), with "Timestep too small ... trouble with node xv.xcore.fa2"; the bench
  stopped and every row at ff, -40 C went unmeasured.
- Cause: the bench's logic bits entered through 2 kohm and 10 fF, 20 ps edges: twelve inverters
  and their MOS-capacitor banks switched within a few time steps of a 4 GHz tank running at 50
  steps a cycle.
- Fix: the bits enter through 20 kohm (0.2 ns edges); segments are 7 ns and longer.
- Run: build/runs/vcod/J_ff (the signoff folder copied), then benches/vco.py --corner ff --temp
  -40 (build/runs/vcod/K_ff_m40).
