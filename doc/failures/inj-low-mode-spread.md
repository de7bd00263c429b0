# inj: the low mode spreads 0.92 rad at tt, against 0.6 rad at most

Seen: benches/inj.py at tt (build/runs/inj_tt, prc_lo_0 and prc_lo_1): with the sizes that give
0.50 rad in the high mode, the 4.0 GHz phase response spreads 0.923 rad (fL 18.4 MHz one-sided),
above the 0.6 rad the architecture allows at ff.

Cause: the low mode's pulse is 102 ps (0.41 Tvco) against 68 ps in the high mode, so it carries
1.7 times the charge (inj_pulse.sp: 80 / 83 fC against 49 / 47 fC), into tanks that swing 0.22 V
at their calibrated code. One device width serves both modes, so only the width can set the low
mode apart; at 0.2 to 0.25 Tvco (50 to 60 ps) it would spread about 0.5 rad.

Fix: not made. The width switch adds MIM in the low mode only, so the low pulse cannot be shorter
than the high one; the switched MIM has to move to the high mode (a larger fixed delay with a
part switched out) or the low mode needs its own, narrower, delay.

Run: build/runs/inj_tt (tt, 25 C; the CSV benches/tables/inj_prc_tt.csv).
