# bbpd: no operating point at ss, -40 C (open)

**Seen.** bbpd_decide at ss, -40 C, 1.14 V stops at its first transient: gmin stepping, true gmin
stepping and source stepping all fail, and every node but the supplies reads nan. The same deck
runs at ff, 125 C, 1.14 V (errors 0, flip 440.4 ps), and bbpd_window runs at tt, ss (125 C) and ff
(-40 C). The same circuit with only bbpd in the netlist fails the same way; with
`.option rshunt=1e12` (1 Tohm from every node to ground) its operating point is found at once.

**Cause.** A node of the block with no DC path once the transistors that hold it are off:
subthreshold leakage at ss, -40 C is too small to fix its level, and the matrix is singular. The
node has not been found yet.

**Fix.** None yet. Find the node (the rshunt operating point against a small leaker on each
candidate: the sense amplifiers' internal nodes and the retime flops' dynamic nodes) and give it a
static path (a keeper or a reset device), so that the block starts at every corner without a
bench option.

**Runs that showed it.** `PYTHONPATH=. python3 benches/div.py --corner ss --temp -40 ... bbpd_decide`
(build/runs/div/bbpd_decide_ss_-40, 2026-12-21); the bbpd-only check with and without rshunt in
build/runs/ditmo_benches/dbg_decide/plain and /rshunt.
