# Step 5: a failed pull-in read on the wrong side of the drift

Seen: the tank 3 MHz below F* under injection (a debug run of the logic around the model on the
quarter-strength development copy of the tt fit, 2026-12-22 02:20 UTC): the first failed pull-in
stepped the offset to F*'s code up, away from the drift, and the next two steps went up as well
(offsets +1, +2, +3 before the first step down).

Cause: the DTC search of step 4 ran on an edge that was already slipping; it chased the edge to
its upper rail (dtc 31/48) and the edge wrapped past half a reference period, so the first window
out in step 5 was the early one although the oscillator ran slow.

Fix: the drift's side is the first window out in step 3, where the edge starts on the detector's
preset (the acquire has just put it there) and slips monotonically from it; the window of step 5
decides only when step 3 saw none. The same run then stepped down (offsets -1, -2, -3) and locked.
