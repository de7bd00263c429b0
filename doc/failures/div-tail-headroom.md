# div2_cml: latch tails in triode (clock gates at 0.70 V)

**Seen.** First div2_cml (clock gates AC coupled and biased at 0.70 V, track/latch pairs 3u/2u,
clock pair 3u, 300 uA tails): bench div_cml_tran at tt, 6.0 GHz. The slave swung 130 mV instead
of 480 mV and out never crossed vdd/2 (all out measures failed). The tail drain sat at 0.08 to
0.14 V.

**Cause.** Each latch is a three-high stack (tail, clock switch, data pair) under a 0.96 V output
common mode. At 25 to 50 uA/um the L = 0.13 um NMOS needs Vgs 0.64 to 0.72 V (gmid_nmos.csv), so
with the clock gates at 0.70 V the clock pair's source, which is the tail's drain, was ~0.1 V: the
4u/0.5u tail units were in triode. A direct gate drive at the tank's ~0.6 V common mode is worse.

**Fix.** Clock gates biased at 0.75 vdd (0.90 V at tt) by an rppd divider behind the MIM coupling;
clock switches widened to 6u (25 uA/um at the crossing), track pair 4u, latch pair 3u, loads
1.6 kohm. Tail drain now 0.25 to 0.30 V at tt, 0.18 to 0.22 V at ss.

**Run that showed it.** div_cml_tran, tt, first version of analog/div2_cml.sp (debug copy
build/runs/div/dbg_div2); the fix: div_cml_tran at tt and ss with the current file.
