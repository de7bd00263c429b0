# inj: three-input steered gate drivers stretched the pulse to 290 ps

Seen: benches/inj_pulse.sp at tt. The first draft of the differential injector formed each
device's gate pulse in one three-input gate (NAND3 of x, xdb and the mode select for the PMOS
sources, NOR3 of xb, xd and its complement for the NMOS sinks), fed by inverter-pair splitters
and a delay of one rppd into a MIM. The NMOS gate pulse came out 291 ps wide and the PMOS one
169 ps, 72 ps apart at their start, against a 33 to 67 ps target; after sizing the stacks up the
NMOS gate still peaked at 0.85 V in the high mode.

Cause: the three-device stacks switch slowly from the 40 ps edges of lines loaded by three
drivers and 80 um of wire (16 fF), and the pulse width was the difference of two chains of
unlike gate delays, not the RC: at fanout 3 an inverter in this process takes 30 to 50 ps
(delay_inv.csv), so 100 ps of unmatched gate delay set the width.

Fix: the start edges x and xb run unsteered to every driver; the mode steers the end edges
(a NOR2 or NAND2 whose switching device is single, so it stays fast); each driver's last stage is
a two-input gate, so the pulse exists only on the device gates. The start path is the end path
without its MIM (same inverter, same rppd, same loads), so the width is the MIM's R C: 43 / 57 /
72 ps at ff / tt / ss in the high mode before the devices were resized (+25 / -24 %). The two
splitters' outputs still differ by their loads; the PMOS gate pulse trails the NMOS one by
10 to 19 ps over the corners at both edges (benches/inj_pulse.sp, inj.skew_*).

Runs: build/runs/inj_dev/pulse_tt, p2 to p9 (tt), p9_ss, p9_ff, pw4_tt, pw4_ss.
