# loop: no divided clock at ss, 6.0 GHz, in the whole loop

- Seen: benches/loop.py at ss (build/runs/loop_ss, 2026-12-21 07:28 to 08:15, blocks of HEAD
  d252711): in every 6.0 GHz whole-deck run (hi_probe50_*, hi_lock1, hi_lock, hi_step,
  hi_jitter) div_clk stays at vdd; the 4.0 GHz runs divide. A run with div2_cml's nodes saved
  (build/runs/loopdesign/divcheck/hi_div, free-running, 16.6 ns) reads tank 1 at 0.43 V
  peak-to-peak differential (tail code 12 from the amplitude calibration), the latches' outputs
  sx, sy at 0.85 to 1.03 V, and div2_out, the CML-to-CMOS converter's output, only 0 to 0.25 V,
  so div_tspc_812 never toggles.
- Cause: the converter's first stage has a gain of about 1 near half the rate at ss, 125 C
  (doc/failures/div-ss-no-margin-above-6ghz.md: 6.0 GHz was its last passing rate at 0.3 V peak
  differential). In the loop the calibrated swing at ss is 0.22 V peak, below what div2_cml was
  run at, and the converter does not reach the rails at 6.0 GHz.
- Effect: the detector, the counter and the logic's clocks (clk_lg comes from the reference; dq
  from div_clk) get no divided clock at 6.0 GHz at ss: coarse search, acquire, DTC search,
  tracking and loss-of-lock cannot work there. The injection lock itself holds (the output and
  the tanks lock to the reference), so the loop bench's lock, swing, duty and jitter figures at
  6.0 GHz stand; its phase step reads the tank's phase against the reference instead of the
  divided edge (step_div_dead = 1).
- Fix: in div2_cml, not in the loop bench: latch loads of 2.8 kohm (from 2.25 kohm) raise the
  slave's swing at 0.2 V peak differential, ss, 125 C, 6.0 GHz from 165 to 245 mV, and the
  converter then switches: out -3 to 103 % of vdd with 48.8 % duty there, and div_chain_tran
  divides by 24 and 16 (to 0.006 input periods) at 0.2 V at ss, tt and ff at both temperature ends
  (doc/failures/div-ss-running-swing.md, runs of 2026-12-21 in build/runs/div_helper). The whole
  loop has not been rerun with it: div_clk at ss, 6.0 GHz in benches/loop.py, and the model
  bench's divider fit at ss, are still to be seen.
