# vco benches: the reads caught the tail bits and the swing still settling

- Seen: vco_mm's drift was 1.57 deg (seed 1, high mode, ss) with the tail bits driven through
  20 kohm into ~0.6 pF of tail-switch gates (~12 ns), against 0.26 deg with the bits driven as the
  logic does; K's sign flipped between two near-identical cores. With the stiff bits and a longer
  hold, seed 1's drift read from 2.5 ns to 50 ns into the hold fell from 2.47 to 0.01 deg (high
  mode), and from 0.07 to 0.004 deg (low mode): 0.26 deg 10 ns into the hold, where the bench read
  it. In the vco bench, the settled point was read 25 ns after the last calibration step: after a
  failed trial at code 15 the swing was still 2.8 % (ss, 125 C) above its settled value there.
- Cause: the bits were not a logic output (ditmo_ctrl's tail code comes straight from flops), and
  the holds were not measured. From code 15, the swing falls towards the calibrated code's with a
  time constant of 6 to 9 ns, longest at 125 C. It is within 0.1 % a 2 ns window 34 to 36 ns after
  the last calibration step at 125 C (19 to 27 ns at -40 C). In the coarse 0 and 31 runs, it is
  within 0.1 % 36 to 44 ns after 8 ns at code 15 at 125 C (22 to 25 ns at -40 C). The phase between
  the cores follows the swing (AM-to-PM), so vco_mm's drift was mostly the hold's own settling.
- Fix: both benches drive the tail bits through 100 ohm and 20 fF (the wire), with no switch left
  for the 20 kohm bits. The holds are the measured settling (vco.py SETTLE_NS: 40 / 30 ns for the
  high mode's settled point hot / cold, 48 ns for the low mode's and for every coarse 0 and 31
  run; vco_mm.py SETTLE_NS 40 ns), and every read has the settled check (LATE line). vco_mm holds
  code 12 from the start and then checks the search's last two steps (14 after 12, 15 after 14).
  The calibration steps are 30 ns for the first, the fall from code 15 (sat_ok came back 20.2 and
  21.9 ns after it at tt -40 C low mode and ff 125 C high mode), and 20 ns for the others (13.2 ns
  at most). K, the fine range in the transient and the cross-temperature run judged no row and are
  gone; the AC deck runs the tuning curve at fine 32 only (fine 0 and 63 at coarse 16).
- Not fixed: at ss, -40 C the low mode's swing rings with an ~8 ns period and does not settle. At
  coarse 0 the ring grows (2.8 % peak at 50 ns). The bench prints LATE lines there (a pending row).
- Runs (2026-12-23, stiff bits, no mismatch unless named; build/exp/settle.py and mmhold.py,
  transients with 50 to 70 ns holds, read every 2 ns):
  ff -40 C high, tt -40 C low (00:32 to 00:40); ss 125 C high, tt 125 C high (00:41 to 00:47);
  ss 125 C high, coarse 0 and 31 started at code 12 without the 8 ns at code 15 (00:45 to 00:49,
  settled at 38 and 46 ns: no faster); ss 125 C low, vco_mm seed 1 high (00:50 to 00:53); ss
  -40 C low, vco_mm seed 1 low, ff 125 C high (00:53 to 01:01).
- Results (benches/vco.py --corner C --temp T standalone, SIGNOFF_DIR=build/runs/v_C_T on 4460143
  for 125 C, whose lengths are those of e442739, and build/runs/w_C_T on e442739 for -40 C;
  2026-12-23 01:02 to 02:10): cover 3.29 to 5.24 % / 2.67 to 4.65 %, start-up gain 2.36 to 3.05,
  saturation margin 2.0 mV (tt -40 C, coarse 0, high mode, sat_ok low at the read) to 52.8 mV,
  fine over step 1.58 to 2.81, purity 63.9 to 66.9 dB; 6.3 to 7.3 CPU-minutes a job (ms a step
  2.4 to 3.1). The tail codes moved with the bits: tt -40 C low mode holds 7 (5 before), since
  code 8 now passes 20.2 ns into its 30 ns step. vco_mm: 0.0099 to 0.0112 deg over three samples
  (2.3 to 2.4 CPU-minutes each), against 1.30 to 1.78 in CI c8e9727.
