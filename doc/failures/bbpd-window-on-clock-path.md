# bbpd: late window decision at 1.95 ns at ss (window RC on the clock path)

Seen: with the early/main/late sampler clocks made by three poly-R / MIM-C branches after the DTC,
the late sampler clock came 1947 ps after the ref_clk edge at ss, max code (31, 63), mode_hi low;
the retime flops take the decisions on the falling ref_clk edge at 2.0 ns, so the late flag would
have been retimed at or past its setup limit (a metastable or one-cycle-late win_late).

Cause: the window branches put a driver, an RC of up to 2 W plus its slow-edge receiver and a clock
inverter (~440 ps at ss) after a DTC that already spans ~1.4 ns at ss.

Fix: the window moved to the div_clk side. The three samplers share one clock; each sees div_clk
through its own RC branch (late R_0, main R_0 + R_w, early R_0 + 2 R_w). Sampling div_clk delayed
by D at the clock instant is sampling the pin D earlier, so the window referred to the div_clk pin
is unchanged, and the latest decision at ss, max code, is the shared clock at ~1.39 ns.

Runs: build/runs/bbpd/probe.py ss 31,63,0 on the clock-side version (dlate = 1947.5 ps; its run
folder build/runs/bbpd/probe_ss was reused by the next probe runs), then on the div-side version
(dmain = 1386.9 ps, same codes and mode).
