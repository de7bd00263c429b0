# inj: one-sided lock range 6.3 MHz at 6.0 GHz, against 20 to 30 MHz

Seen: benches/inj.py at tt (phase-response runs prc_hi_0/1, prc_lo_0/1 in build/runs/inj/tt,
200 steps a cycle, 24 points a mode). With two 200 um AC-coupled switches (6 pF MIM each side)
and a 67 ps pulse, g(theta) runs from -0.362 to -0.047 rad at 6.0 GHz: fL = 6.3 MHz one-sided
about a centre 8.1 MHz below the free-running frequency. At 4.0 GHz (96 ps pulse): -0.385 to
-0.060 rad, fL = 6.5 MHz about -8.9 MHz. The Ditmo architecture ("Detector, lock range, trim
and tracking", item 1) asks 20 to 30 MHz (0.5 to 0.75 rad a pulse) at 6.0 GHz.

Lock runs (inj_vco.sp, 50 steps a cycle, 60 reference periods, the last 20 measured; df = 24
f_ref - f0): locked at df = -3.10 and -0.28 MHz, not locked at +3.0 and -16.0 MHz (build/runs/inj/
tt/lock_hi_*, tt_lockx). The upper edge lies 1.6 to 4.8 MHz beyond the single-pulse estimate
(-1.85 MHz); in the low mode -3.68 and -0.77 MHz locked.

Cause: the tank's impedance is low. In the high mode L - M = 0.39 nH against C = 1.8 pF, so
sqrt((L - M)/C) = 14.7 ohm; a short moves the tank phase by about G sin(w) / (2 w0 C) in the
linear regime, and 0.5 rad in 0.4 Tvco needs a short of ~9 ohm. The short here is ~14.5 ohm
(5.5 ohm of switch at VGS ~0.95 V plus 2 x 4.5 ohm of MIM at 6 GHz). The switch's gate charge is
what costs power: the block draws 0.72 mW at tt (benches/inj_pulse.sp); each further ohm off the
short costs roughly W and drive in proportion, and the MIM area grows with it. g is one-signed
(always a retard): a short near the tank's zero crossing holds the voltage while the coil's
current flows on, which delays the oscillation, while near the peaks it only takes amplitude.

Fix: not found inside the block's 1.2 mW budget. Scratch runs with an ideal 20 ps-edged gate
pulse (earlier VCO cut, 8 to 12 pulses, 100 steps a cycle, first pulse not yet discarded, so
upper bounds): 100 um / 3 pF: spread 0.38 rad; 200 um / 6 pF: 0.79 rad; 300 um / 12 pF: 1.06 rad
(fL ~21 MHz, centre -34 MHz). The block's real pulse (24/21 ps 20-80 % edges) gave 0.31 rad at
200 um / 6 pF. A 300 um
switch pair needs ~1.5x the present driver (~1.05 mW estimated, not simulated) and 4 x 12 pF of
MIM. Needs a decision above the block: the injector's power budget, or a higher-impedance tank.
