# inj: the 67 ps pulse vanished in the driver chain

Seen: benches/inj_pulse.sp, tt. With the pulse formed by a small NAND and carried to the switch
gates by three tapered inverters (fanout 3.5 a stage), the high-mode pulse never reached the
gates (the width measure found no crossing), and in a sweep of that chain alone, driven by an
ideal pulse, every input pulse shorter than 100 ps was lost and 100 ps came out as 77 ps.

Cause: at fanout 3.5 each stage's edge (50 to 75 ps, 10-90 %) was as long as the pulse, so a stage
turned round before its output had crossed the next stage's threshold. In this process an
inverter stage at that fanout takes 35 to 50 ps (delay_inv.csv), so a 67 ps pulse survives at most
one or two fast stages.

Fix: the pulse now exists only on two nodes. x (ref AND inj_en) and xdb (ref inverted, delayed,
the delay set by mode_hi) travel as single edges through their own buffer chains to a large NAND2
(100 um NMOS stack, 80 um PMOS), which drives one inverter (160/80 um) at fanout ~2 into the
switch gates: 67.4 ps (high mode) and 98.8 ps (low mode) at the gates, 24/21 ps edges (20-80 %).

Runs: benches/inj_pulse.sp in build/runs/inj/tune_e1 ... tune_v3f (tt), chain sweep in
build/runs/inj/chain_c1, chain_c2.
