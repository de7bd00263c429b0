# div2_cml: out did not reach the rails at the running swing at ss, 125 C

**Seen.** div_cml_tran at ss, 125 C, 6.0 GHz, on bias_beta: at 0.4 V peak differential out swung
-3 to 101 % of vdd with 44 % duty; at 0.3 V it reached only 82 % (duty 32 %), at 0.28 V 74 % (duty
26 %), and at 0.2 V 7 %: no clock. The latches still divided (clock stage 545 mVppd at 0.28 V, 414 at
0.2 V; slave 165 mV single-ended at 0.2 V). At 4.0 GHz and at every other corner and temperature
end out swung rail to rail down to 0.2 V. With ss transistors and bcs resistors and capacitors
(125 C, 1.14 V) it was worse: at 6.0 GHz out reached 58 % of vdd with 15 % duty at 0.4 V and nothing
from 0.3 V down, and at 4.0 GHz it stopped at 0.2 V. The loop's tank at tt runs at 0.28 V peak at
6.0 GHz, and the injector bench's free-running swing at ss, 125 C, 6.0 GHz is 0.21 V at the
calibrated tail code.

**Cause.** The slave's swing. A CML stage gains gm / Id times half its swing: the converter's
first stage (2u pair, 3 units) gained about 1 at 3 GHz on the slave's 165 mV, too little to switch
stage 2, and the inverters after it do not restore a half-switched stage 2 at 3 GHz at ss, 125 C.
No converter change fixed it (each at ss, 125 C, 6.0 GHz, 0.2 V peak differential):
- AC-coupled inverters self-biased by a feedback resistor, straight from the slave: out 0 % (the
  first inverter gained 1.15). A self-biased 2u/1u inverter gains 1.6 at 3 GHz at ss, 125 C and
  0.9 at ss, -40 C (AC run, fanout one): its current at the trip point follows the threshold, not
  icml.
- A third CML stage (2u at 2 units, 3u at 3 units, 5u at 6 units): out 33 %; with 3 units in stage
  1, 85 % with 26 % duty. A 2u pair at 2 units and 4.2 kohm gains 1.5 at DC and 1.24 at 3 GHz (AC
  run): adding stages adds little.
- A wider first stage (3u or 4u): it loads the slave (swing 120 mV, 30 mV) and out stays at 1 %.
- The second inverter AC-coupled and self-biased: out 40 to 101 %, duty 74 %; other ratios of the
  second inverter (2u/1.5u, 2u/2u): out 26 %, 42 %.
- Clock stage loads 1.5 kohm for a larger clock: lower clock common mode, slave 150 mV, out 1 %.

**Fix.** Latch loads 2.8 kohm (from 2.25 kohm; the master's offset resistor kept 2 % longer):
the slave swings 245 mV at 0.2 V at ss, 125 C, 6.0 GHz (from 165 mV) and the converter, unchanged,
switches. div_cml_tran at ss, 125 C, 6.0 GHz: out -3 to 103 % of vdd, duty 48.8 % at 0.2 V,
50.8 % at 0.3 V, 51.5 % at 0.4 V; at 4.0 GHz 51.8 % at 0.2 V. Every corner and temperature end
gives rail-to-rail out with duty 45.9 to 59.0 % from 0.2 to 0.4 V at 6.0 and 4.0 GHz, and the
crossed case (ss, bcs, 125 C, 1.14 V) 42.9 % at 0.2 V, 6.0 GHz; div_chain_tran divides by 24 and
16 (to 0.006 input periods) at 0.2, 0.3 and 0.4 V at all of them (doc/cml_corners.md). Power is
unchanged within 0.1 mW (1.83 mW at ss, 125 C; 2.34 to 2.35 at tt; 2.93 to 2.94 at ff, over 2.5
mW as before). Input capacitance and the tank-load match are unchanged (13.7 fF, -0.30 fF). The
delay from the tank to out is 4 to 5 ps longer at tt, 125 C (122 to 127 ps).
div_cml_fmax: tt 2.0 to 8.0 GHz at 0.4 and 0.3 V (8.5 / 8.0 before), ss 125 C to 6.5 / 6.0 GHz
(6.0 / 6.0 before), ss -40 C to 6.5 GHz, ff -40 C to 9.5 GHz. At 0.2 V, ss, 125 C there is still
no margin above 6.0 GHz: 6.25 GHz gives out 60 % of vdd with 18 % duty. Latch loads of 3.0 and
3.2 kohm stop dividing there (period 2.4 to 3.2 input periods); a 2.5u latch pair passes 6.25 GHz
but stops dividing at 4.0 GHz, 0.2 V at ff, 125 C and in the crossed case. Converter trims after
the fix (stage 2 at 6 units, stage 1 at 2 units, stage 1 loads 4.6 or 5 kohm) gave 60 %, 29 %,
30 % duty and no clock at 0.2 V, 6.0 GHz at ss, 125 C and were not taken.

**Runs that showed it.** `PYTHONPATH=. python3 benches/div.py --corner ss --temp 125 bias_beta_op
div_cml_tran outbuf_cml_tran` (build/runs/div/div_cml_tran_ss_125, 2026-12-21); the swing from
`python3 benches/inj.py --corner ss --temp 125` (build/runs/inj_ss_125C, free_hi); the crossed run
`PYTHONPATH=. python3 benches/div.py --corner ss --passives bcs ...` (build/runs/div/
div_cml_tran_ss_rcbcs). The variants: copies of the block run at ss, 125 C with their node
swings (build/runs/div_helper/r_*, AC runs in build/runs/div_helper/ac, 2026-12-21). The fix:
`SIGNOFF_DIR=build/runs/div_helper/benches PYTHONPATH=. python3 benches/div.py --corner C --temp T
--jobs 2 div_cml_tran div_chain_tran` at ss, tt and ff at -40 and 125 C and at ss, 125 C with
`--vdd 1.14 --passives bcs`, div_chain_tran's deck at 0.2 and 0.3 V peak differential
(build/runs/div_helper/copy_*), and div_cml_fmax at tt, ss and ff (2026-12-21 12:51 to 13:16 UTC).
