# div_tspc_812: divide by 10 instead of 12 at 2 GHz, ss

**Seen.** div_tspc_812_fmax at ss: at 2.0 GHz with sel12 high, out's period was 5.0 ns (10 ck
periods); the Johnson state went 110, 111, 011, then 100 instead of 001.

**Cause.** To even out the output flop's rise and fall, F1's (C2MOS) second clock phase had been
taken from the prescaler node p, one inverter ahead of ck2. F1's slave then began to pull its
output s up before ck2 rose, while F2, a TSPC flop clocked by ck2 whose first stage is open while
ck2 is low, took s as its D: F2 caught the new value (a hold race) and the counter skipped a
state. At 3.0 GHz and tt the race happened to be won.

**Fix.** F1's second phase is ck2b = not ck2 again (scale-2 inverter), so s cannot move before ck2
rises; F1's slave PMOS widened to 3u to keep its rise close to its fall (out duty 49.9 % at tt).
F0 and F2 also take the low-dip sizing of div_tspc_4 (stage 2 NMOS 1.5u, stage 3 NMOS 0.3u),
which in div_tspc_4 took the hold-1 dip of y from 300 to 160 mV at tt (div_tspc_4_tran, y1_dip_mv).

**Run that showed it.** div_tspc_812_fmax at ss (and a debug run of the states, build/runs/div/d812);
the fix: div_tspc_812_fmax at ss (fmax 4.0 GHz, contiguous from 2.0 GHz), div_tspc_812_tran at tt.
