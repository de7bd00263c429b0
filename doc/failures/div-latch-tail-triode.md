# div2_cml: latch tails in triode under a low clock common mode

**Seen.** With a clock stage whose loads returned to vdd through 600 ohm (clock common mode
0.75 V), div_cml_tran at ss, 125 C did not divide at 6.0 GHz (slave swing 55 to 85 mV) though the
latches divided with an ideal clock. The operating point gave the latch tail drain at 0.11 V at
ss and 0.12 V at tt.

**Cause.** Each latch is a stack of tail, clock pair and track or latch pair. A clock common mode
of 0.75 V less the clock pair's Vgs (0.64 V at 67 uA/um) left the 8u/0.5u tail units at 0.11 V,
in triode: the latches ran on less current than the replica sets (its drain is held at
0.25 vdd), and regenerated too slowly.

**Fix.** The common resistor above the clock loads is 150 ohm (clock common mode ~0.89 V at tt):
tail drains 0.16 V at ss. An ideal clock swept over 0.70 to 0.95 V of common mode showed the
window: 0.95 V starved the track pairs instead.

**Runs that showed it.** the op deck dop.sp and div_cml_tran at tt and ss
(build/runs/bias_scratch); the fix: benches/div.py at ss (build/runs/div/div_cml_tran_ss).
