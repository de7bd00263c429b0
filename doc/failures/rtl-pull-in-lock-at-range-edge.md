# Step 5: lock declared at the lock range's edge after failed pull-ins, then lost

Seen: the tank 3 MHz below F* under injection (debug run as in rtl-pull-in-drift-side.md,
quarter-strength development copy of the tt fit, 2026-12-22 02:21 UTC): after three failed
pull-ins lock was declared at df -1.805 MHz, 0.04 MHz inside the range's lower edge
(-1.84 MHz), and lost within 1500 clk_lg cycles (loss-of-lock flag).

Cause: a failed pull-in one offset step further out means the range's edge lies within a step
of the code that finally locks. There, a skipped pulse moves the edge beyond the point the pulses
can pull back before the tracker's first window (512 reference cycles) has moved the code.

Fix: when lock follows a failed pull-in, the sequencer nudges the tracker one more step the same
way at the moment of lock (the tracker counts it as its last move). The same run then locked at
df -1.374 MHz and tracked to -0.081 MHz within 24 us, in lock; the +3 MHz case locked at
+1.612 MHz.
