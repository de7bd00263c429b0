# vco benches: a 20 ns calibration step with the tail bits driven as the logic does (not adopted)

- Aim: cut the CPU cost of the vco and vco_mm benches. The tail bits were driven as the logic
  drives them (100 ohm and 20 fF, not 20 kohm into ~0.6 pF of gates), and the 30 ns calibration
  step was cut to 20 ns. At ss, sat_ok settled 10.9 to 13.7 ns after every code step, in both
  modes and at -40 and 125 C.
- Seen 1: vco bench, tt, -40 C, low mode. The first trial (code 15 to 8) read sat_ok low at 20
  ns, and sat_ok rose 0.2 ns later (20.2 ns after the change). The search then kept none of the
  upper bits: trials 4, 6 and 7 passed, and it held code 5, as in CI. The high mode rose at 13.2
  ns.
- Seen 2: vco_mm's check, with 20 ns trials at codes 14 and 15. In the low mode, seed 1 read
  code 14 as a fail and ran the full search, which passed 14. Without mismatch, sat_ok came back
  24.6 ns after the change from 15 to 14 (ss, 125 C).
- Seen 3: a shorter check trial at 15 (8 ns against the search's 20 ns) moved seed 1's high-mode
  drift from 0.238 to 0.158 deg. The hold starts from the state that trial leaves.
- Cause: the slowest settling of sat_ok is not at ss. It comes after the largest drop, to a code
  whose swing ends near the trip (tt, -40 C, low mode), and in the check, whose trial comes from
  above.
- Fix: the step stays 30 ns, and the vco bench keeps its decks and its 20 kohm bits (the pending
  row vco_bench_tail_bits). vco_mm's check keeps the same bits. Its trial at 14 lasts 34 ns (high
  mode) and 50 ns (low mode), as measured with those bits, and its trial at 15 lasts the search's
  30 ns. The stiff bits are an option (`--stiff-tail`), with trials of 22 and 40 ns. See "vco_mm:
  the calibration check, and the tail bits".
- Runs (2026-12-22):
  - `SIGNOFF_DIR=build/vruns/tt_m40 python3 benches/vco.py --corner tt --temp -40`, stiff bits
    and 20 ns steps: 15:54 to 16:18, 24.2 CPU-minutes. Every row held: cover 4.89 / 4.60 %,
    start-up gain 3.04, saturation margin 1.91 mV, fine over step 2.20, purity 66.0 dB.
  - `SIGNOFF_DIR=build/vruns/mm_s1 python3 benches/vco_mm.py --corner ss --seed 1`, check trials
    of 20 ns: 16:02 to 16:09.
  - build/vruns/mmf_s1 and mmf_s2, check trials of 20 ns (high mode) and 32 ns (low mode), each
    followed by an 8 ns trial at 15: 16:17 to 16:25.
  - The settling runs (build/exp/tsar.py, 48 ns trials): 15:37 to 16:02.
