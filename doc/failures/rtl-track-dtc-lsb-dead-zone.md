# Skip tracking: the DTC's LSB sets the dead zone, and adjacent codes toggled

Seen: tracking on one skipped pulse a period (ditmo_track_skip's rule on the model, model/track.py
SkipTracker, window 16 pairs, dead zone 4) after a drift of -0.7 to +0.7 MHz in 0.1 MHz steps
(track_after_drift, 30000 cycles, seed 5, the quarter-strength development copy of the tt fit;
a scan outside the repository, 2026-12-22 01:56 UTC): in 6 of 14 runs the split code toggled
between two codes in the last 16384 cycles (up to 10 changes), and the residual |df| reached
0.46 MHz.

Cause: after one skipped pulse the edge moves df x Tref / f0, 0.67 ps per MHz, while one fine DTC
code is 0.376 ps at tt: one code is 0.56 MHz of df, more than a split step (0.43 MHz). The pair's
two decisions are compared against the DTC's grid, and the locked edge sits anywhere inside a
grid step, so the dead zone is one code wide at a place set by that position. A split step moves
the locked edge by about 6 ps (16 codes), so each code has its own dead zone, and two neighbours
whose zones miss each other push the code back and forth.

Fix: a move is undone only when the detector's position (dtc_c x 32 + dtc_f), marked two windows
after the move once the DTC has followed the edge's jump, has since moved 8 codes the way a real
reversal moves the locked edge (a slower oscillator locks later). Two codes that disagree then
keep the second. The same scan then gave no toggle (one late single move) and a residual of
at most 0.40 MHz; the dead zone's place is still set by the grid (rtl-track-undo-mark-late.md has
the mark's timing).
