# div2_cml: no frequency margin above 6.0 GHz at ss, 125 C (open)

**Seen.** div_cml_fmax at ss, 125 C divides from 2.0 to 6.0 GHz at 0.4 and 0.3 V peak
differential and fails at 6.5 GHz (tt: 2.0 to 8.5 GHz at 0.4 V, 8.0 GHz at 0.3 V). At 6.5 GHz
the latches still divide (slave period 2.00 input periods, slave swing 175 mV) but out stays near
0 V: stage 1 of the converter passes 170 to 180 mV, stage 2 (pa) swings only 0.47 to 0.81 V, and
the inverters do not reach the rails.

**Cause.** Stage 1 (2u pair, 4 kohm) is kept light so as not to slow the slave; against stage 2's
gate and Miller capacitance its gain near 3.25 GHz is about 1 at ss, 125 C. A wider stage 1 (3u,
4 units, 3 kohm) loads the slave (swing down to 140 mV) and gains nothing; latches of 5 units at
1.8 kohm did not move the limit either (both tried, div_cml_fmax at 6.0/6.5/7.0 GHz, ss).

**Fix.** None yet. The coarse search may take the VCO above 6.0 GHz at ss, where the count
would read low. Next step: a converter whose first stage has a gain of 2 or more at 3.25 GHz
without loading the slave, e.g. an active-load or cross-coupled-PMOS first stage.

**Runs that showed it.** benches/div.py div_cml_fmax at tt and ss
(build/runs/div/div_cml_fmax_tt, _ss); variants in build/runs/div_log/f65_ss and the node dump
build/runs/bias_scratch/w_d65_ss_None.

**Since.** With 2.8 kohm latch loads (doc/failures/div-ss-running-swing.md) div2_cml divides at
6.0 GHz at ss, 125 C down to 0.2 V peak differential, but still with no margin above it there: at
6.25 GHz and 0.2 V its out reaches 60 % of vdd with 18 % duty; 3.0 and 3.2 kohm loads stop at 6.25
GHz, and a 2.5 um latch pair passes 6.25 GHz but stops dividing at 4.0 GHz at ff, 125 C and in the
crossed case (benches/div.py scratch runs under build/runs/div_helper/, 2026-12-21). Open.
