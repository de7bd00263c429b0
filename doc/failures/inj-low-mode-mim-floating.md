# inj: the low mode's MIM node floated in the high mode

Seen (Ditmo design review, round 3; reading the netlist): the low-mode pulse adds a MIM (XCl) from the delay node c to a node cl that a PMOS ties to
vdd in the low mode. In the high mode that PMOS is off and cl is reached only by the MIM and the
PMOS's drain junction: a node with no DC path, which a deck with rshunt hides and an operating
point at ss -40 C (the highest thresholds, the least leakage) may not find. The block before
d5f1e3f was not rerun without rshunt here.

Cause: the switch only connected cl in the mode that uses it.

Fix: a small transmission gate (0.3 um each) from cl to c, on in the high mode: XCl is then shorted
and carries no charge, and cl has the DC path of c (the rppd to a driven node). The gate's
junctions and 1 fF of wire load c in both modes; the end path's MIM was resized with them
(doc/failures/inj-quarter-strength-pulse-width.md).

Check: benches/inj_cap.sp opens with the operating point of every instance, without rshunt, and
prints cl and c in the high mode, cl in the low mode and off: all at vdd (reference low, u low,
the delay node high) at tt (build/runs/inj_tt, 2026-12-22 02:23), ss -40 C and ff -40 C
(build/runs/inj_ss_-40C, inj_ff_-40C, 02:34) and at the other runs of doc/injector_corners.md.
