# loop: every tank-deck run started with the tanks' common mode off its running level

- Seen: at ss (125 C, 1.14 V), 4.0 GHz, tank deck at the placed code (coarse 10, split 90; run
  lo_fine90_50 of build/runs/loop_ss_m1 on d82a79c, 2026-12-23), run again for 130 ns with
  injection off: the tank's phase before each reference edge moved -0.2, +0.4, -0.5, -0.9, -1.2,
  ... -2.3, -2.4 ps a cycle, so the free-running frequency rose by about 2.4 MHz over the first
  60 ns, while the placement had read it over 9 to 12.9 ns (-0.07 MHz from 4.0 GHz). Tank 1's
  common mode fell from 0.793 V at 9 ns to 0.773 (20 ns), 0.760 (50 ns) and 0.7585 V (80 ns on);
  the slow core nodes the runs start from (.ic) moved by at most 16 mV. The same run with
  injection enabled and every other pulse dropped (skip driven as the logic drives it) moved
  -2.18 ps over the cycles after a dropped pulse against -2.15 ps in the free run: the enabled
  injector does not load the tank, and the phase map's mean move "larger than its swing"
  (doc/failures/loop-lo-reach.md, doc/failures/loop-edge-tracking-reach-edge.md) is at least in
  part this settling, read by the phase-response run as the pulse's push.
- Cause: every run started from its operating point with only the slow core nodes (gate and tail
  levels) set from the amplitude search's end. The tanks' common mode, which the oscillation's
  rectification moves, settles with a time constant of about 20 ns (pending row vco_cm_settling
  has the kick-to-settle times, 3.6 to 13.9 ns, at smaller disturbances), and the frequency moves
  with it. So the placement, the probes, the phase response and the ten-cycle runs each read a
  tank still moving, by different amounts at their different lengths.
- Fix: the amplitude search's run (158 ns) also gives both tanks' common mode over its last 4 ns
  (benches/loop_tank.sp writes vcm1 and vcm2), and every tank, whole and output-path deck starts
  with the tank nodes at that level beside the slow core nodes (benches/loop.py TANK_NODES,
  ic_line; the model bench's kick deck alike). Checked on the run above: with the tank nodes at
  0.7585 V the phase moved -2.05, -2.48, -2.46, -2.46, -2.49 ... -2.52 ps a cycle from the second
  cycle on (a 60 ns run, 2.1 CPU-minutes), and the common mode read 0.764 V at 9 ns, 0.760 at 13 ns.
- Not done: the injector bench's decks (benches/inj.py on benches/inj_vco.sp), which the model
  bench's g(theta) and template runs use, still start from their operating point with no .ic;
  whether their tank common mode settles alike has not been read there (at ss the model bench's
  inj_vco deck read 4.024 GHz free-running where the tank deck read 4.000 GHz at the same codes,
  build/runs/model_ss, 2026-12-23).
