* inj_bhv -- behavioural reference buffer and injector
* tdel after each rising edge of ref_in a current pulse of iinj for wpulse puts a differential
* charge into each tank in the mode's pattern (high mode: into a1 and b2; low mode: into a1 and a2).
* tdel places the lock phase and iinj sets the lock range; the loop bench fits both to the
* transistor injector's pulse runs at the corner.
.subckt inj_bhv ref_in a1 b1 a2 b2 ref_clk params: wpulse=67p iinj=1m tdel=100p mode_hi=1 vdd=1.2
* buffer: the reference itself (ideal input), retimed copy out
Eref ref_clk 0 ref_in 0 1
* delay to the pulse, then edge to pulse: ref AND NOT(ref delayed by wpulse), on the reference's
* own ramps (no threshold), so that the pulse moves with tdel by less than a time step
Tdl0 ref_clk 0 refa 0 Z0=50 TD={tdel}
Rtl0 refa 0 50
Ea refb 0 refa 0 1
Tdl refb 0 refd 0 Z0=50 TD={wpulse}
Rtl refd 0 50
Bpul pul 0 V = max(0, min(1, v(refb) / {vdd})) * max(0, min(1, 1 - v(refd) / {vdd}))
Bi1 b1 a1 I = {iinj} * v(pul)
Bi2 a2 b2 I = {iinj * (2 * mode_hi - 1)} * v(pul)
.ends inj_bhv
