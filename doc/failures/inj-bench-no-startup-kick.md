# inj: the ss calibration ran on a VCO that had not started

Seen: benches/inj.py at ss (1.14 V, 125 C; build/runs/inj_ss, 02:11). The bench's amplitude
calibration returned tail code 12 (successive approximation 14), against 1 at tt, and the free run
at code 12 showed a differential swing of 1 mV up to 24 ns, 50 mV at 36 to 40 ns: the phase
response built on it spread 2.6 rad with 0.5 rad of drift, meaningless.

Cause: the injector's VCO deck had no start-up kick. At tt the core grows from the operating
point's numerical noise within a few ns; at ss its loop gain is lower and it took over 30 ns, so
sat_ok read high at every code of the calibration (no swing, no device near triode).

Fix: inj_vco.sp puts a 30 ps, 2 mA differential kick into both tanks in the wanted mode's pattern
at 50 ps, as the vco bench does. The ss and ff runs were repeated with it.

Run: build/runs/inj_ss (cal_hi, free_hi, prc_hi_0 of 02:11 to 02:20).
