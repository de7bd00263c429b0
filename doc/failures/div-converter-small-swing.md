# div2_cml: the CML-to-CMOS converter lost the small slave swing at ss

**Seen.** At ss, 125 C, 6.0 GHz the latches divided (slave period 2.000 input periods) with a
slave swing of 190 to 245 mV, but out stayed high or swung only from 0.2 V to vdd
(div_cml_tran: out low level 74 to 96 % of vdd). Node swings: slave 244 mV, stage 1 256 mV,
stage 2 (pa) 0.41 to 0.89 V, first inverter 0.20 to 0.86 V.

**Cause.** Stage 1 is kept small (2u pair) so as not to slow the slave; its 4 kohm load against
stage 2's gate with its Miller capacitance (~18 fF) has a pole near 2 GHz, so its gain at 3 GHz
was about 1. A wider stage 1 (3u) loaded the slave until the latches stopped dividing at ss; a
narrower stage 2 (3u at 400 uA) ran out of headroom.

**Fix.** Stage 2's output centre (~0.64 V) is matched by a Wp/Wn = 4 inverter, and one more
inverter (2u/1u) restores the rail before the scale-4 driver. At ss, 125 C out now swings rail
to rail at 0.4 V peak differential (duty 44 %); at 0.3 V the high level reaches 82 % of vdd.

**Runs that showed it.** div_cml_tran at ss with node dumps (build/runs/bias_scratch/w_dq_ss_None);
the fix: benches/div.py at ss (build/runs/div/div_cml_tran_ss).
