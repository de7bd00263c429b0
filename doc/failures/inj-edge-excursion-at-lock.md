# inj: the edges swing 2.9 ps within a reference period at the lock phase

Seen: benches/inj.py at tt (build/runs/inj_tt, template_hi and template_lo, 02:26 to 02:33),
reference at f0 / N, locked, at the calibrated tail codes (1 high mode, 0 low mode; swing 0.24 and
0.22 V peak differential free-running). The pulse moves every following edge 2.5 ps early; the
edges then drift back over the next 3 ns, fast at first and slowing, and end where they began:
template peak-to-peak 2.88 ps at 6.0 GHz (5.96 ps per radian of the 0.50 rad spread) and 5.06 ps
at 4.0 GHz (5.49 ps/rad), against 0.7 ps/rad. The tanks' common mode kicked by only 4.5 and
3.9 mV; the swing rose 23 and 32 % at the pulse. The phase response read 2 ns after the next
reference edge still differed from the read at it by 0.081 rad (high) and 0.046 rad (low).

Cause: the swing step, not the common mode. At these tail codes the core's swing recovers more
slowly than the reference period, and its frequency follows the swing, so each kick to the swing
at the lock phase turns into a frequency excursion that decays over the period: the recovery is
the slope of the template. The differential sink and source cancel their common-mode charge as
intended.

Fix: not found in the injector alone. The excursion scales with the swing step, which scales with
the spread the lock range needs. Remedies lie in the VCO core (faster swing recovery or less
AM-to-FM at the calibrated code) or in the pulse width (not compared: only ~0.4 Tvco was run).

Run: build/runs/inj_tt (template_hi_table/template_hi.csv, template_lo_table/template_lo.csv).

Later (attempt 3 on the deterministic jitter, doc/failures/vco-amfm-high-mode.md): the frequency
follows the NMOS cores' gate-source bias, which the kick moves on the tail capacitor and which
returns as the core restores its swing; the swing detectors and the gate networks do not set it.
