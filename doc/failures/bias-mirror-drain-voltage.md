# bias_beta: unit outputs off by -15 to +20 % over temperature

**Seen.** The threshold reference's R1 current followed |Vthp| / R within 2 % over -40 to 125 C,
but the vbp diode's unit (an NMOS copy of the reference diode, 24u/1u at 2 uA/um) read 45.8 uA
at -40 C against 53.8 uA in R1, and 44.3 uA at 125 C against 37.0 uA (bias_beta_op, tt). A PMOS
meant to hold that copy's drain near the diode's level sat with its gate at 0 V below a 0.64 V
node, and set the drain anywhere from 0.14 to 0.65 V.

**Cause.** A long NMOS near weak inversion changes its current by about 5 % per 100 mV of drain
voltage (drain-induced barrier lowering acts on the exponential), and the copy's drain (at vbp,
0.6 to 0.8 V) was far from the diode's (0.26 to 0.36 V). The PMOS was no cascode: its source
was the upper node, so it was a second current source in series.

**Fix.** The NMOS mirror is 16u/2u (two fingers) in moderate inversion: units now track R1
within 6 to 9 % at every temperature, and k_track (unit x R / |Vthp|) holds within 1 % from
-40 to 125 C at each corner. The vbn diode's feed keeps an NMOS cascode with its gate on en,
which holds the feeding PMOS near its own diode's Vsd.

**Runs that showed it.** bias_beta_op at tt -40, 25 and 125 C with sense sources on each branch
(build/runs/bias_scratch/dbg2.sp); the fix: benches/div.py bias_beta_op at every corner and
temperature (build/runs/div/bias_beta_op_*).
