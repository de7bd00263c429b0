# inj: NMOS shorting switch wired straight across the tank barely conducts

Seen: a bare NMOS (W = 200 um, L = 0.13 um) from a1 to b1 and from a2 to b2, gate driven by an
ideal 67 ps trapezoid (20 ps edges) to vdd, on the first cut of the VCO (vco_core + coil_pair +
bias_beta, 0.48 V peak differential swing, tank common mode 0.69 V), gave a phase response of
only -0.063 to +0.042 rad (8 pulses): 40 times too weak for the 0.5 rad the architecture asks
(Ditmo architecture, "Detector, lock range, trim and tracking", item 1), and its 200 um of drain
junction pulled the VCO down by ~1.5 %.

Cause: with its source and drain at the tank common mode (~0.7 V) and its body at vss, the switch's
VGS is ~0.5 V against a threshold of ~0.5 V (body effect): on resistance 9.5 kohm um at 0.6 V,
~40 kohm um at 0.7 V against 0.77 kohm um at 0.1 V (scratch op sweep, tt). It only conducted at
the swing's peaks, where a resistive short moves amplitude, not phase.

Fix: the switch is AC-coupled to its tank (MIM each side) and its source/drain are held at a low
bias vb through 20 kohm, so its gate drive no longer depends on the tank's common mode: a 100 um
switch with 3 pF and vb = 0.35 V gave -0.45 to -0.07 rad on the same VCO (8 pulses, ideal gate
pulse). The block now uses 200 um, 6 pF and vb = 0.25 V (it adds 59 fF across each tank,
benches/inj_cap.sp, tt); its lock range is still short (doc/failures, "inj: one-sided lock
range 6.3 MHz at 6.0 GHz, against 20 to 30 MHz").

Runs: scratch bench (not kept) in build/runs/inj/vsw_n200_67 (direct) and vsw_c100_67_10
(AC-coupled), tt, 100 steps a cycle.
