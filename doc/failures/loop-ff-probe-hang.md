# loop: the 6.0 GHz probe run at ff did not finish

- Seen: the loop bench at ff in CI on 50cf86b (`make test` on a clean clone, 2026-12-22). The
  whole deck's probe run hi_probe58 (13 ns at 3.33 ps a step, about 3900 steps; the 4.0 GHz
  probes of the same run took 1.6 minutes) was still running after 57 minutes of CPU, until
  ngspice.run's time-out of 60 minutes ended it; the ff chain then exited non-zero, so no loop
  figure at ff has a value in that run.
- Cause: not found yet. The run's folder holds the deck (split 58, tail 3, inj_en rising at
  12 ns with the reference low); the log is written only at the end.
- Change: the loop bench's runs time out at 0.2 s a step (at least 15 minutes), five times the
  slowest step seen under CI's load, so such a run fails in minutes and CI keeps inside its time.
  The hang itself is open (signoff/pending, the rows at ff).
