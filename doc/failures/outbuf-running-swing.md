# outbuf_cml: under 500 mVppd at the low end of the running swing, hot (open)

**Seen.** outbuf_cml_tran at 6.0 GHz into 60 fF a side, on bias_beta: at 0.2 V peak differential
in it gives 400 mVppd at ss, 125 C and 468 at tt, 125 C, under the 500 mVppd row bar; at 0.28 V it
gives 509 (ss 125 C) and 594 (tt 125 C), under the 600 of the plan. Cold, and at ff, it gives 530
to 1116 mVppd at every input swing from 0.2 to 0.4 V. With ss transistors and bcs resistors and
capacitors (125 C, 1.14 V) it gives 488 mVppd at 0.28 V and 377 at 0.2 V. The injector bench's free-running swing at
the calibrated tail code is 0.21 V peak at ss, 125 C and 0.21 at ff, 125 C in the high mode.

**Cause.** Not yet traced. The replica holds the tails' current, so the limit is the buffer's gain:
hot, at 6.0 GHz, 0.4 Vppd in (0.2 V peak) gives 400 mVppd out, a gain of about 1, and the output
follows the input instead of limiting (0.8 Vppd in gives 618).

**Fix.** None yet: more gain ahead of the output stage (a pre-stage, or a larger pair at the same
tail current), or a larger tank swing hot.

**Runs that showed it.** `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 bias_beta_op
div_cml_tran outbuf_cml_tran` and the same at tt, 125 C (build/runs/div/outbuf_cml_tran_ss_125,
_tt_125, 2026-12-21), and the crossed run `PYTHONPATH=. python3 benches/div.py --corner ss --passives
bcs ...` (build/runs/div/outbuf_cml_tran_ss_rcbcs).
