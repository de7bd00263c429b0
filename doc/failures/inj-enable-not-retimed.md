# inj: inj_en gated the reference directly, so an enable after a reference edge fired late

Seen: the logic moves inj_en and skip on clk_lg, 0.2 to 0.3 ns after a reference rising edge,
while the reference is still high. ref_buf_inj formed u = ref and inj_en and fired on u's rise, so
an enable in that window started a pulse 0.2 to 0.3 ns late (1.2 to 1.8 VCO cycles at 6.0 GHz),
anywhere on the phase response; a disable in that window cut the edge's pulse short. skip was a
port that the block ignored. The loop bench had seen a pulse at 10.05 ns when injection was
enabled with the reference high (Ditmo design review, round 3); the block before d5f1e3f was not
run through the toggle case below.

Cause: no retiming into the reference domain; the gate was static.

Fix: inj_en and skip pass static latches that are transparent only while the reference is low
(r1 high), so what reaches the gate changes only between pulses. The skip latch's output is taken
once more a reference cycle later (a latch pair on the other phase), and the gate drops an edge
while the request is new: enb = not(le and (not sl or sq)). A request that rises after edge k drops
the pulse of edge k + 1 and no other, however long the request stays high.

Check: benches/inj_toggle.sp (benches/inj.py's toggle case) toggles inj_en and skip 0.20, 0.25 and
0.30 ns after reference edges through 50 ohm into 30 fF, both modes, and matches every gate pulse of
the four driven switches to its edge: pulses counted against those expected, pulses dropped per
skip request (exactly 1), missing or extra pulses, runts and late pulses.

Runs (2026-12-22 UTC):
- tt 25 C: 152 of 152 pulses, 1 dropped per request (3 requests while enabled), no runt, no late
  pulse (`benches/inj.py --corner tt --no-vco --workers 1 --block build/inj_dev/ref_buf_inj.sp`,
  build/runs/inj_tt, 02:23 to 02:33; the netlist committed in d5f1e3f, comments aside);
- ff -40 C: the same counts (`benches/inj.py --corner ff --temp -40 --modes hi,lo --points 8
  --workers 1`, build/runs/inj_ff_-40C/toggle, 02:34 to 02:44).
