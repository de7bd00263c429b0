# bbpd: fine DTC top bits ~5 % heavy (steps of 0.9 ps at 31 -> 32)

Seen: the tt DTC sweep read fine steps of 0.32 to 0.36 ps except at the carries: 0.50 ps at
7 -> 8, 0.70 at 15 -> 16, 0.91 at 31 -> 32 (largest fine step 0.97 ps against the 0.6 ps bar at ss).

Cause: the varactors' source/drain nets are driven by static inverters. Fine bits 0..3 all had
0.15 um drivers whatever their load, so bits 3..5 had 2 to 8 times less driver per varactor; the
falling node kicks those nets below ground, the varactors stay inverted longer, and the weight grows.

Fix: every code driver's width in proportion to the varactors it holds (0.15 um a unit: 0.15, 0.3,
0.6, 1.2, 2.4, 4.8 um), as the coarse drivers already were. The next tt sweep read fine steps of
0.32 to 0.36 ps at every code, carries included.

Runs: build/runs/bbpd/dtc_tt with benches/dtc.py --corner tt, before and after (the folder is
reused; the table benches/tables/dtc_tt.csv holds the last run).
