# bbpd: StrongARM output left floating at 0.34 V near the decision point

Seen: with the divided edge near the main sampling instant, one sampler output stopped at 0.34 V
instead of 0 and the outputs did not separate by vdd/2 within 900 ps (tt); bench bbpd_decide's
resolution times were flat at ~100 ps whatever the offset, then its measures failed.

Cause: the sampler's inputs are full-swing and move during the evaluation (its instant lies ~50 ps
after the clock edge). The input that had started discharging one side turns off when div_clk
crosses, so that side's drain node and output lose their path to ground and float.

Fix: the always-on bridge NMOS between the pair's drains (as in the sense-amplifier flip-flop),
0.3/0.13 um: the low side keeps a path through the other input. +-1 ps now resolves in ~300 ps at
tt; tau ~55 ps (bench bbpd_decide, tt). A weaker bridge (0.15/0.3 um) was slower, a wider one no
faster (build/runs/bbpd/sa, variants b1..b7).

Runs: build/runs/bbpd/sa/tt_now (floating output, waveform w.txt), build/runs/bbpd/sa/tt_b1
(fixed), build/runs/bbpd/bbpd_decide_tt (bench, tt).
