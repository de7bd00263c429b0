# Skip tracking: a +1 MHz step was never followed

Seen: cocotb test_track_step_plus (tb/test_ctrl.py, quarter-strength development copy of the tt
fit, 2026-12-22 02:00 UTC): after lock, a +1 MHz step of the free-running frequency left df at
+1.334 MHz with no move of the split code in 3000 clk_lg cycles.

Cause: the first form of the undo rule took the detector's position at the first window that asked
to undo the last move, and undid it once the position had moved 8 codes from there. After the step
the DTC needs about 38 periods to follow the locked edge (14 ps), and the pairs show nothing while
it is off the edge; by the first window that asked for the move the position had already moved,
and it did not move again, so the move waited for ever.

Fix: the position is marked REV_WAIT (2) windows after each move, when the DTC has followed that
move's own jump, and a move is undone when the position has left the mark by REV codes. The same
test then moved the code three steps (df +0.042 MHz), and the toggle scan of
rtl-track-dtc-lsb-dead-zone.md stayed free of toggles.
