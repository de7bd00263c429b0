# bbpd: no operating point at ss, -40 C

**Seen.** bbpd_decide at ss, -40 C, 1.14 V stops at its first transient: gmin stepping, true gmin
stepping and source stepping all fail, and every node but the supplies reads nan. The same deck
runs at ff, 125 C, 1.14 V (errors 0, flip 440.4 ps), and bbpd_window runs at tt, ss (125 C) and ff
(-40 C). The same circuit with only bbpd in the netlist fails the same way; with
`.option rshunt=1e12` (1 Tohm from every node to ground) its operating point is found at once.
The operating-point bench benches/bbpd_op.sp (eight static input states, both modes) on the block
before the fix, at ss -40 C: dynamic gmin, true gmin and source stepping fail, and the transient
operating point ngspice falls back to had not ended after 5.3 minutes, when it was stopped.

**Cause.** The window's mode-gated capacitors. In the high mode (mode_hi high, mode_lo low) both
halves of each transmission gate are off, so the nodes cxl, cxm and cxe between the gate and
their MIM capacitors are reached only through off channels and junctions. At ss, -40 C those leak
femtoamperes (8 fA for a 1 um NMOS at ss, -40 C), and the matrix is singular in all but name.

**Fix.** A minimum NMOS (0.15/0.13 um, gate mode_hi) from each of cxl, cxm and cxe to vss: in the
high mode it holds the node at vss, in the low mode it is off and the node has the DC path of its
branch through the gate. It adds a drain junction of about 0.1 fF to a 7.8 fF capacitor in the low
mode. benches/half_slip.py (`python3 benches/half_slip.py --corner C`, 2026-12-22) on the block
before the holds (871fa12) and with them (ab1486e), W early / late in ps, errors 0 in every run:

| corner | 6.0 GHz before / after | 4.0 GHz before / after |
|---|---|---|
| tt | 56.99 / 56.45; 56.99 / 56.45 | 83.16 / 88.09; 83.16 / 88.09 |
| ss | 68.48 / 66.84; 68.48 / 66.84 | 100.7 / 103.4; 101.2 / 103.9 |
| ff | 45.51 / 47.70; 45.51 / 47.70 | 66.76 / 73.87; 67.30 / 74.41 |

The high mode does not move. In the low mode the holds' junctions (off, on the gated nodes) widen
W by 0.5 ps at ss and ff (not resolved at tt: W is bisected to 0.7 ps), inside the 63 to 117 ps
band: 13.1 ps below its top at ss, 4.3 ps above its bottom at ff (0.5 ps more than before).

**Check.** benches/bbpd_op.sp finds the operating point without rshunt or .ic at tt (25, -40 and
125 C), ss and ff (each at -40 and 125 C), by dynamic gmin stepping at most: the gated nodes at
most 39 uV from vss in the high mode, within 7 uV of their branch node in the low mode, the three
outputs at the rails (`PYTHONPATH=. python3 benches/div.py --corner C [--temp T] bbpd_op`, 2026-12-22,
build/runs/div/bbpd_op_*).
