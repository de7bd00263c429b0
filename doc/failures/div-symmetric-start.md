# div2_cml: the divider sat in its symmetric state and never divided

**Seen.** With the tail headroom fixed, bench div_cml_tran (tt, no initial condition) still gave
out flat: sx = sy and mx = my to within a few mV for the whole run; both latches only followed the
clock in common mode. Some later sizings (1 kohm loads, gm R ~1) stayed there even with a 2 %
load offset.

**Cause.** A master-slave divider has a symmetric periodic solution (all differential voltages
zero). A perfectly symmetric netlist started from its operating point stays on it unless the
small-signal loop gain around the two latches makes it unstable; with gm R near 1 it is stable,
so the circuit could also stay there in silicon.

**Fix.** Sizing for gm R ~2 in both the track and the latch pairs (1.6 kohm loads; 4u/3u pairs at
37 and 50 uA/um, gm/ID 8 to 9 from gmid_nmos.csv), and one master load 2 % longer (a ~7 mV offset)
so the simulator leaves the symmetric point. The bench has no initial condition and prints
start_ns: out first rises at 1.3 ns (6.0 GHz) and 1.1 ns (4.0 GHz) at tt, 2.1 ns at ss.

**Run that showed it.** div_cml_tran, tt, second version (vb 0.92 V, 2u latch pairs, 1 kohm
loads); the fix: div_cml_tran at tt and ss with the current file.
