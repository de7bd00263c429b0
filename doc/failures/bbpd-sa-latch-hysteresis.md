# bbpd: main decision leaned ~2.5 ps toward the previous one

Seen: bench bbpd_decide at tt bisected the flip of bb_late (presetting "early" before each trial),
then read bb_late = 1 (late) at -1 ps from it after a "late" preset: 2 errors; the resolution times
peaked between -5 and -1 ps, not at the bisected flip.

Cause: the NAND set-reset latch sat straight on the StrongARM outputs. A NAND whose output is about
to toggle loads its input more (Miller), so the side that held the previous decision was loaded
differently from the other: hysteresis of ~2.5 ps, a dead zone the tracking loop would see.

Fix: equal isolation inverters on both outputs, then a NOR set-reset latch. The same bench then read
all six offsets (-20, -5, -1, +1, +5, +20 ps) right after opposite presets: errors = 0.

Runs: build/runs/bbpd/bbpd_decide_tt, before and after (the folder is reused; the after run prints
errors = 0, flip_ps = 428.2 at tt).
