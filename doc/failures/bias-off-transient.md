# bias_beta bench: a supply current with en low that the operating point does not show

**Seen.** bias_beta_op with en falling at 300 ns read 6.3 uA flowing into the supply at 395 ns,
growing to 9.8 uA at 1.2 us; internal nodes left floating (the amplifier's tail, the vbn
feed's cascode node) sat 0.1 V above vdd. The same state at the operating point drew 15 nA.
The start-up pull-up's terminal currents changed sign with the time step (tmax 0.5 ns against
the default), with 13.8 uA entering the drain of an off PMOS whose drain is at 0 V.

**Cause.** Not the circuit: the currents do not conserve energy and depend on the time step. The
floating nodes were pushed above vdd by gate coupling as en fell; the model then gives no
physical state. The start-up pull-up also drew ~0.5 uA through the en switch with en low.

**Fix.** The bench reads the off current at the operating point with en low (the sources' DC
values), then runs the restart from that state. The start-up pull-up's gate is on enb, so it is
off with en low.

**Run that showed it.** bias_beta_op at tt (build/runs/bias_scratch/off*.sp); the fix:
benches/div.py bias_beta_op at tt (off_na = 20.6).
