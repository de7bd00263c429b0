* inj_bhv -- behavioural reference buffer and injector: on each rising edge of ref_in a pulse of
* width wpulse turns on a shorting switch of resistance ron across each tank (phase pulling).
* Width about 0.4 Tvco (Ditmo architecture, block diagram); ron sets the lock range fL: 15 ohm
* locked from +20 MHz to -0.6 MHz of detuning at 6.0 GHz and not at -8 MHz (runs of
* benches/loop_bhv.py by hand, tt): the pull is one-sided, a finding for the transistor injector.
.subckt inj_bhv ref_in a1 b1 a2 b2 ref_clk params: wpulse=67p ron=15 vdd=1.2
* buffer: the reference itself (ideal), retimed copy out
Eref ref_clk 0 ref_in 0 1
* edge to pulse: ref AND NOT(ref delayed by wpulse)
Tdl ref_in 0 refd 0 Z0=50 TD={wpulse}
Rtl refd 0 50
Bpul pul 0 V = (v(ref_in) > {vdd/2} && v(refd) < {vdd/2}) ? 1 : 0
Sw1 a1 b1 pul 0 swinj
Sw2 a2 b2 pul 0 swinj
.model swinj sw vt=0.5 vh=0 ron={ron} roff=1e9
.ends inj_bhv
