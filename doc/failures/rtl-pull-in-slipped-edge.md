# Step 5: stepping fine after a failed pull-in walked 10 MHz and lost lock

Seen: cocotb test_pull_in_fails_fstar_off, first form (quarter-strength development copy of the
tt fit, 2026-12-22 02:02 UTC): with the tank 3 MHz above F* under injection, each window flag in
the lock wait stepped the split code and reran step 3 from there. The DTC search of each round
ended at 0/0 with the divided edge 600 to 970 ps early, the windows flagged at once, and the code
stepped twelve times, from 82 to 93 (df +2.90 to -1.83 MHz); it locked at the lock range's lower
edge and lost lock 150 cycles later.

Cause: a pull-in that fails slips whole VCO cycles, and the divided edge moves 167 ps a slip. The
DTC spans about 430 ps, so after a few slips the edge is out of its reach, the search cannot find
it, and the windows stay out whatever the frequency does; their side then says where the edge
sits, not where it drifts.

Fix: a window flag before the first lock of step 5 steps an offset to F*'s code toward the drift
and reruns from step 2: the acquire brings the edge back to the detector's preset, and step 3 then
starts at the code nearer F* plus the offset. The test then saw two failed pull-ins, locked at
65.3 us with df +2.04 MHz and held lock.
