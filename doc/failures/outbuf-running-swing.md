# outbuf_cml: under 500 mVppd at the low end of the running swing, hot (fixed in the block bench)

**Seen.** outbuf_cml_tran at 6.0 GHz into 60 fF a side, on bias_beta: at 0.2 V peak differential
in it gives 400 mVppd at ss, 125 C and 468 at tt, 125 C, under the 500 mVppd row bar; at 0.28 V it
gives 509 (ss 125 C) and 594 (tt 125 C), under the 600 of the plan. Cold, and at ff, it gives 530
to 1116 mVppd at every input swing from 0.2 to 0.4 V. With ss transistors and bcs resistors and
capacitors (125 C, 1.14 V) it gives 488 mVppd at 0.28 V and 377 at 0.2 V. The injector bench's free-running swing at
the calibrated tail code is 0.21 V peak at ss, 125 C and 0.21 at ff, 125 C in the high mode.
Its power was 6.9 mW at ff, -40 C (88 tail units), over 5.5 mW.

**Cause.** Each stage gained about 1 at 6.0 GHz, ss, 125 C (tank 313 mVppd at the first gate,
then 335, 336, 371 and 400 mVppd after the input, gain, driver and output stages). A stage's gain
there is set by its gm over the next stage's gate and its own drain (a pair at 50 uA/um has
gm/Id ~6.6 /V and fT ~33 GHz at ss, 125 C), and at its 0.48 to 0.5 V drops the load pole sat near
6 GHz with a DC gain of only ~1.4: the wide gain and driver pairs (8u and 12u at 12 and 24 units)
loaded each other, and their low loads held the gain down.

**Fix.** Small pairs with high loads ahead of the output pair, and a higher load on the input
stage: input stage 1 kohm (was 800 ohm, same 6u pair and 12 units); gain stage 1 4u, 8 units,
2 kohm; gain stage 2 5u, 10 units, 1.8 kohm; driver 7u, 14 units, 1.14 kohm; output 12u, 26
units, 615 ohm (0.8 V drop, common mode ~0.8 V). 70 units in all (88 before). At 0.2 V peak
differential: 647 mVppd at ss, 125 C (stage outputs 425, 525, 631, 662 mVppd), 678 crossed
(ss, bcs, 1.14 V), >= 820 elsewhere; 4.0 GHz >= 1118. Duty error <= 0.92 %; power 3.1 to 5.23 mW
(ff, -40 C). The high drops leave the tails after them at 0.11 to 0.17 V at ss (0.29 V in the
replica): about 5 % less current there (output common mode 0.784 V at ss, 125 C against 0.76
designed). The input stage's higher gain adds Miller capacitance: +0.7 to +0.8 fF a node on tank 2
and +0.5 to +0.6 fF on tank 1 (the dummy is the same subcircuit); tanks differ by -0.43 to
-0.56 fF (-0.26 to -0.33 before), within 2 fF (div_tank_loads). The duty error at 0.2 V in is the
input stage's bias still settling at the 16th cycle: 0.17 % from the 64th (ss, 125 C).
Tried and dropped: AC coupling into the later stages (coupling loss, 465 to 582 mVppd);
cross-coupled pairs on the loads (worse, 352 to 502); three stages after the input (<= 517).

**Runs that showed it.** `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 bias_beta_op
div_cml_tran outbuf_cml_tran` and the same at tt, 125 C (build/runs/div/outbuf_cml_tran_ss_125,
_tt_125, 2026-12-21), and the crossed run `PYTHONPATH=. python3 benches/div.py --corner ss --passives
bcs ...` (build/runs/div/outbuf_cml_tran_ss_rcbcs).

**Runs of the fix** (2026-12-21, 13:08 to 13:10 UTC, about 25 s a run, two at once):
`PYTHONPATH=. python3 benches/div.py --corner C [--temp T] outbuf_cml_tran` for tt at -40, 25 and
125 C, ss and ff at -40 and 125 C, and `--corner ss --temp 125 --passives bcs --vdd 1.14`, with
SIGNOFF_DIR=build/runs/outbuf_helper/final/<corner><temp>; all exit 0. Tank loads:
`PYTHONPATH=. python3 benches/div.py --corner C [--temp T] div_tank_loads` at tt, ss 125 C and
ff -40 C (build/runs/outbuf_helper/tl_new_*, old block in tl_orig_*). The whole loop was not rerun.
