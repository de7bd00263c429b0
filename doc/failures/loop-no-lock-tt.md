# loop: the transistor loop does not lock at tt

- Seen: benches/loop.py at tt (run folders build/runs/loop_tt, 17:21, and build/runs/loop_tt_lo,
  18:04, on the blocks of that hour). 6.0 GHz: with the split fine code placed at df = -0.075 MHz
  (free-running, injection off, 200 steps a cycle), the output's phase against the reference
  drifted from 120 to 162 ps over 17 reference cycles and slipped a whole VCO cycle: lock error
  -586 ppm over the last 20 cycles (doc/plots/lock_tt.png). 4.0 GHz: placed at df = -0.033 MHz,
  the output ran 35 MHz fast on average with injection on, no lock (+9305 ppm).
- Cause: the injector is weak and one-sided. Its phase-response curve at tt (benches/inj.py) runs
  from -0.36 to -0.05 rad: every pulse retards the VCO, the lock range is 6.3 MHz one-sided about a
  centre 8.1 MHz above N fref, so a VCO placed at df = 0 sits at the lock range's edge; and at that
  strength a phase error decays by only about 16 % a pulse, too slowly for a run of 26 reference
  cycles. The VCO adds its own pull: its frequency rises as its swing falls (95 MHz from start-up
  swing to settled, loop deck at tt), so each pulse's dent in the amplitude also moves the
  frequency, an effect the phase-response curve (read 0.5 to 3.5 ns after a pulse) does not hold.
- Fix, in part: the loop bench now places the free-running frequency at the lock range's centre
  from the injector's curve (lock_centre in benches/loop.py). Not fixed: the injector's strength
  (fL 20 to 30 MHz needs about 300 um switches on 12 pF couplings, an estimate of the injector's
  designer, or a higher-impedance tank) and the VCO's AM-to-FM through its amplitude loop. Both
  stand on signoff/pending (injector_lock_range, vco_amplitude_loop) with lock_typ.
- Placed at the lock range's centre instead (+8.03 MHz, loop bench in CI, 2026-12-20), the 6.0 GHz
  loop still did not lock: +7112 ppm, the output 42 MHz fast under injection, one slip every
  24 ns (doc/plots/lock_tt.png); 4.0 GHz: +12446 ppm.
- A sweep at 50 steps a cycle (the same deck, tt, placement of the fine code at -16, -8, 0 and
  +8 MHz from 6.0 GHz, injection on, 26 reference cycles; a script by hand, not kept) read +3736,
  +4895, +6004 and +7223 ppm, and at the fine bank's end (split code 126, about -33 MHz) +1612
  ppm: the pull of the pulses is about +40 to +45 MHz, past the fine bank's reach below the
  target from this coarse code (the next coarse code up would reach it; not tried).
  The remedy is in the blocks, not the bench: an injector whose pulse does not dent the swing
  (or a far stronger one), and a VCO whose frequency does not follow its swing.
- Run that shows it: the loop bench at tt in CI (build/signoff/ditmo/spec/loop/tt).
- Outcome on the revised plan (2026-12-21): 1.2 nH tanks, a differential charge-pulse injector
  whose phase response crosses zero (spread 0.50 rad, fL 9.9 MHz at tt), a tail code calibrated
  on sat_ok and held, every code placed in the tank deck at the run's own step. The 6.0 GHz loop
  locks at tt from the free-running phase: -0.96 ppm over the last 20 of 45 reference cycles
  (whole deck of benches/loop.py at the codes the loop bench placed in CI, build/runs/lead_l45;
  the loop bench in CI on commit 059d9c7 gave the same figure).
  A first 30-cycle run read -75 ppm: the phase was still pulling in (about 20 cycles at a decay of
  ~0.82 a cycle), so the lock runs are now 45 cycles.
