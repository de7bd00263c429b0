# loop: the jitter run's skip request was not read when it rose once

- Seen: benches/loop.py --corner ss --only hi --no-lock --reuse --resume on ba7d415
  (build/runs/loop_ss, 2026-12-23 00:54 to 01:21 UTC): run hi_jitter, 20 + 10 cycles, simulated
  clean, and the bench then failed with "1 rising edge(s) through 0.57: at least 2 are needed".
- Cause: the check that a skip request came before a pulse of the window read the request's
  rising edges with model/measure.py's edges(), which needs two edges to make a clock. At 40
  cycles the run held two requests (32 cycles apart); at 30 it holds one.
- Fix: the request's rising crossings are read with benches/loop_dj.py rising_crossings, which
  takes any number (e316b18). The same run, read again from its folder, gave its figures.
