# bbpd: DTC fine steps read wrong with ngspice's default step control

Seen: a short DTC sweep at tt (fine 0..7 at coarse 0) read fine steps of -0.06 to 0.86 ps with
reltol 1e-4 and steps bounded at 20 ps, and -0.63 to 1.5 ps with trtol 1; the absolute delay moved
by up to 9 ps between settings. The true step is ~0.38 ps.

Cause: the 50 % crossing of the sampler clock is interpolated between time points that the local
truncation error control places several ps apart, and the solution itself carries errors of the
same order; both change from cycle to cycle, which is what a step of 0.4 ps is measured against.

Fix: trap, reltol 1e-4 and steps bounded at 5 ps in the DTC, decision and window benches. Against
a 2 ps bound the fine steps then agree within ~0.03 ps and the absolute delay within 0.1 ps, at
~4.6 s a reference cycle (2 ps: ~11.5 s).

Runs: build/runs/bbpd/acc_A (2 ps bound, reference), acc_B, acc_C, acc_E, acc_F, acc_G (looser
settings), acc_D (the setting kept); script build/runs/bbpd/acc.py.
