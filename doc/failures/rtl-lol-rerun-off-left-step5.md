# Step 5: a loss of lock without its rerun left tracking

Seen: cocotb test_rail_flag (quarter-strength development copy of the tt fit, 2026-12-22 02:03 UTC)
timed out waiting for the rail flag: with the code forced to the upper rail and the loss-of-lock
rerun bit cleared, the sequencer left step 5 before the code had sat 16 cycles at the rail.

Cause: the rule for a failed pull-in (a window out before lock is declared) also acted after a loss
of lock, which drops `locked`: it reran the acquire although the register said not to rerun.

Fix: the rule acts only before the first lock of a step 5 (a flag set at lock, cleared when step 4
hands over); after a loss of lock the sequencer stays in step 5 as before. The whole logic bench
then passed (72 cases, 1 min 21 s).
