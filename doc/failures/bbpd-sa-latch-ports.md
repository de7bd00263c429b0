# bbpd: bb_late read the opposite sense (set-reset latch ports out of order)

Seen: bench bbpd_decide at tt read bb_late = 1 at every offset, -20 to +20 ps, and its bracket
check failed ("low end read late"); a single run with the divided edge 200 ps early showed the
StrongARM deciding correctly (outn low) while q stayed 0.

Cause: the two NAND2 instances of the latch were written output-first ("Xs q outn qb ...") against
the cell's port order (a b y), so each gate drove the other's input: a working latch, but with the
set and reset swapped, which inverted every decision.

Fix: instances in port order (inputs, then output); the latch is now a NOR pair behind isolation
inverters (see bbpd-sa-latch-hysteresis), written the same way.

Runs: build/runs/bbpd/bbpd_decide_tt (the failing bench run; its folder was reused by later runs),
build/runs/bbpd/bbpd_decide_tt/dbg.sp (the single-edge run).
