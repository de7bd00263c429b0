# bbpd: fine range heading for ~1.5 coarse steps at ss

Seen: with binary fine weights the tt sweep read fine_over_coarse = 1.60 (fine range 21.2 ps,
largest coarse step 13.2 ps). Probe runs had shown the fine segment growing ~1.30x from tt to ss
and the coarse step ~1.39x, so ss would read ~1.50, on the bar of item 2 with no margin.

Cause: the fine unit (minimum 0.15/0.13 um varactor, mostly overlap and fringe) behind a
0.7/1.4 um driver scales with the corner less than the long-channel coarse units behind 0.3/0.6 um
inverters; widening the fine range instead would push the fine LSB at ss past 0.6 ps.

Fix: fine unit 0.15/0.24 um behind a 2/4 um driver: probe runs read 1.75 (tt), 1.64 (ss),
1.87 (ff) largest coarse steps, fine LSB ~0.48 ps at ss. Cost: ~38 ps more base delay.

Runs: build/runs/bbpd/dtc_tt (1.60, before), build/runs/bbpd/probe_tta2, probe_ssa2, probe_ffa2
(variant build/runs/bbpd/var2/a2.sp, printed by build/runs/bbpd/probe.py).
