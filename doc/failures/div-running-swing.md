# div2_cml and outbuf_cml: no division and a short output swing at the VCO's running swing

**Seen.** With the tank's calibrated running swing (0.4 V peak differential, 0.65 V common mode)
instead of the 0.9 V the first benches used, and every tail on bias_beta's replica output, the
first cut's div2_cml (clock pairs AC coupled straight to the tank) never left its symmetric state,
and a single pre-amplifier in front of the latches gave only 0.52 to 0.66 V peak-to-peak
differential on the clock at 6.0 GHz, tt (div_cml_tran). A kicked latch pair divided, with the
slave at 60 % of its swing. At ss, 125 C, the same chain did not divide at 6.0 GHz, and
outbuf_cml (input pair, driver, output pair) reached only 500 to 530 mVppd into 60 fF, whatever
the driver's current.

**Cause.** The MIM coupling passes 70 to 80 % of the tank swing, so the first pair sees about
0.3 V peak differential and works as a linear amplifier. A CML stage driving a fan-out of one to
two has a gain of about fT / (f (1 + fan-out)), near 1 at 6.0 GHz at ss, 125 C (fT of the
L = 0.13 um NMOS near 20 GHz at 25 to 35 uA/um). Each stage measured at ss, 6.0 GHz
(outbuf, per-node swings): gate 665, input stage 550, a light gain stage 529, driver 558 mVppd.
A stage with a light load and a high resistor lost swing (its R C, 36 ps, was the pole).

**Fix.** div2_cml: an input stage (div2_cml_in, 8 units, 6u pair) and a clock stage (8 units,
1.25 kohm) before the latches; latches of 4 units with the latch pair (3u) wider than the track
pair (2u), which regenerate at ss, 125 C (clock at 0.8 Vppd: slave swing 157 mV with 1.5u/1.5u
pairs, 275 mV with 2u/3u). outbuf_cml: input stage at 50 uA/um (gates at 0.9 vdd, fT ~30 GHz),
a gain stage and a driver each sized to their next stage's gate (800 and 420 ohm), output pair
16u at 2 mA into 250 ohm. Input capacitance per tank node stays 14 to 15 fF for each block.

**Runs that showed it.** div_cml_tran and outbuf_cml_tran at tt and ss (build/runs/bias_scratch,
ideal-clock sweeps of the latch core in ck_*.sp there); the fix: benches/div.py at tt, ss and ff
(build/runs/div/div_cml_tran_*, outbuf_cml_tran_*).
