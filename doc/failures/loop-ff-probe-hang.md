# loop: the 6.0 GHz probe run at ff did not finish

- Seen: the loop bench at ff in CI on 50cf86b (`make test` on a clean clone, 2026-12-22). The
  whole deck's probe run hi_probe58 (13 ns at 3.33 ps a step, about 3900 steps; the 4.0 GHz
  probes of the same run took 1.6 minutes) was still running after 57 minutes of CPU, until
  ngspice.run's time-out of 60 minutes ended it; the ff chain then exited non-zero, so no loop
  figure at ff has a value in that run.
- Cause: the operating point. The same deck, copied from that run's folder and run alone
  (a copy outside the tree, 2026-12-22 07:35 UTC), prints that dynamic gmin, true gmin and source
  stepping all fail, and ngspice then falls back to its transient operating point, which did not
  end in 25 minutes (two copies cut short at 11.5 and 12.2 ns alike). Every whole-deck run of that
  CI needs source stepping (direct Newton and both gmin methods fail); at ff, split 58, source
  stepping failed as well. Neither itl1=500, gminsteps=100, srcsteps=50, gmin=1e-11 nor removing
  the slow nodes' .ic made it converge; rshunt=1e10 (0.1 nS from every node) did: dynamic gmin
  stepping completes and the 13 ns probe ends in 50 s.
- Change (first): benches/loop.sp set rshunt=1e10. On the tt probe run hi_probe54 of the same CI
  it moved the tank's edges by at most 0.05 ps over 13 ns (free-running frequency 17 kHz lower,
  3 ppm). The loop bench's runs also time out at 0.2 s a step (at least 15 minutes), so a run
  stuck like this fails in minutes.
- Fix: the nodes without a DC path are in the blocks: the TSPC dividers' dynamic nodes at a
  standing clock (doc/failures/div-tspc-no-dc-path.md) and bbpd's mode-gated capacitors
  (doc/failures/bbpd-ss-cold-operating-point.md). Both blocks now give each such node a path, and
  benches/loop.sp sets no rshunt. benches/loop_op.py (the whole deck built as the loop bench builds
  it, run to its operating point only; coarse 16, split 58, tail code 8, no slow-node levels)
  finds it by dynamic gmin stepping alone in 6 to 10 s at ff, tt and ss, 6.0 and 4.0 GHz
  (2026-12-22, 16:18 UTC, build/runs/op3_*); before the fix the same copy did not end in 600 s at
  ff, 6.0 GHz, and at tt needed source stepping (30 s). The same copy run on to 13 ns, the probe
  run's length, at ff and tt, 6.0 GHz, ended in 2.8 and 2.7 minutes with the tank swinging
  0.94 and 0.67 V peak to peak over its last 2 ns (a copy outside the bench, build/runs/tran13_ff
  and tran13_tt, 2026-12-22 16:53 UTC, the machine shared). Not run without rshunt: the loop
  bench's own runs and CI.
