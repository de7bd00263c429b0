# model bench: the edge template was read during a pull-in

**Seen.** The model bench's injector template runs at ss read lock errors of -314 ppm (6.0 GHz) and
-138 ppm (4.0 GHz) in CI on 5008bc6, and the tt fit (model/fit_tt.json of 2026-12-21) carried
+339 and +174 ppm. The spur rows read met on these templates (-42.5 / -41.8 dBc at ss in CI on
13d9ff2). Run again at ss on the same ref_buf_inj with settled templates, the 6.0 GHz template,
repeated as a periodic edge train through measure.spur_dbc, gives -37.2 dBc: the row was not met
at that strength.

**Cause.** The template run lasted 20 reference periods from whatever phase the VCO had when the
reference started, and nothing checked its own lock error. A pulse far from g's stable zero pulls
in at (1 + dg/dtheta) of the error a cycle (0.81 at the old strength, 0.95 at a quarter), slowest
near the unstable zero, so the last periods still carried part of the pull-in: its ramp and the
tank's response to pulses off the lock phase. The injector bench's own lock error, the slope of a
straight line through the edges of its last 4 periods, does not see this well either: on a settled
run it reads +20 ppm (the template's shape tilts the line), where the count of edges between the
same points of reference periods reads -2 ppm.

**Fix.** The template run lasts 40 periods and starts with its first pulse at g's stable zero (the
tank's phase there taken from the first pulse run, the same deck and step up to its first pulse).
Its lock error is measure.lock_ppm over the last 20 periods (the edges counted between the first
edge after one reference pulse and the first after another, which the template cannot tilt); the
bench prints it beside the template and fails beyond 20 ppm, so no template of a pull-in reaches
the fit.

**Run.** `python3 benches/model_bench.py --corner ss` on a clean clone of 6f5b2cb (2026-12-22,
02:08 to 02:31 UTC, build/clones/m_6f5b2cb_ss.log; it stopped after the templates on a fault of
its own, since fixed): 6.0 GHz 1.926 ps peak-to-peak at -2.18 ppm (the slope of the last 4 periods
+20.1 ppm), 4.0 GHz 1.610 ps at -0.61 ppm (+19.5 ppm); those templates repeated as periodic edge
trains give -37.20 and -40.80 dBc through measure.spur_dbc (a one-off script on the run's
template_hi and template_lo waveforms). The same start at tt on the same block
(build/runs/mdl_dbg): 2.40 ps at -3.8 ppm, against 2.67 ps in the pull-in fit.
