# div2_cml: out does not reach the rails at the running swing at ss, 125 C (open)

**Seen.** div_cml_tran at ss, 125 C, 6.0 GHz, on bias_beta: at 0.4 V peak differential out swings
-3 to 101 % of vdd with 44 % duty; at 0.3 V it reaches only 82 % (duty 32 %), at 0.28 V 74 % (duty
26 %), and at 0.2 V 7 %: no clock. The latches still divide (clock stage 545 mVppd at 0.28 V, 414 at
0.2 V). At 4.0 GHz and at every other corner and temperature end out swings rail to rail down to
0.2 V. With ss transistors and bcs resistors and capacitors (125 C, 1.14 V) it is worse: at 6.0
GHz out reaches 58 % of vdd with 15 % duty at 0.4 V and nothing from 0.3 V down, and at 4.0 GHz it
stops at 0.2 V. The loop's tank at tt runs at 0.28 V peak at 6.0 GHz, and the injector bench's free-running
swing at ss, 125 C, 6.0 GHz is 0.21 V at the calibrated tail code.

**Cause.** The CML-to-CMOS converter's first stage, whose gain near 3 GHz is about 1 at ss, 125 C
(the same limit as the missing frequency margin, doc/failures/div-ss-no-margin-above-6ghz.md): the
slave's swing falls with the input swing, and the converter passes too little of it to switch its
inverters.

**Fix.** None yet. A converter first stage with a gain of 2 or more at 3 GHz that does not load the
slave (active load or cross-coupled PMOS), or a larger tank swing at ss, 125 C; the divider must
give a full clock at 0.2 V at 6.0 GHz at every corner.

**Runs that showed it.** `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 bias_beta_op
div_cml_tran outbuf_cml_tran` (build/runs/div/div_cml_tran_ss_125, 2026-12-21); the swing from
`python3 benches/inj.py --corner ss --temp 125` (build/runs/inj_ss_125C, free_hi); the crossed run
`PYTHONPATH=. python3 benches/div.py --corner ss --passives bcs ...` (build/runs/div/
div_cml_tran_ss_rcbcs).
