* coil_pair -- the two coupled tank coils of the mode-switching VCO, a pi model of each coil
*
* Coil k runs from ak to bk (the class-C PMOS drives ak, the NMOS drives bk); kept outside the
* drawn vco_core (the kit has no inductor model). L1 is written a1 -> b1 and L2 a2 -> b2 with
* positive k, so currents entering a1 and a2 aid:
*   high mode (a1 with b2, a2 with b1): L - M = 0.78 nH, 6.0 GHz with 0.90 pF a tank
*   low mode  (a1 with a2, b1 with b2): L + M = 1.62 nH, 4.0 GHz with 0.98 pF
* Loss: series Rs and parallel Rp with Rs Rp = L^2 w1 w2 put the coil's Q maximum at sqrt(w1 w2),
* so Q = 11 at both w1 = 2 pi 4.0 GHz and w2 = 2 pi 6.0 GHz:
*   Rs = L w1 w2 / (Q (w1 + w2)) = 1.645 ohm,  Rp = L^2 w1 w2 / Rs = 829.4 ohm.
.subckt coil_pair a1 b1 a2 b2 vss
L1   a1 m1 1.2n
Rs1  m1 b1 1.645
Rp1  a1 b1 829.4
Cs1a a1 vss 25f                 ; shunt C to substrate, one end of a 1.2 nH coil
Cs1b b1 vss 25f
L2   a2 m2 1.2n
Rs2  m2 b2 1.645
Rp2  a2 b2 829.4
Cs2a a2 vss 25f
Cs2b b2 vss 25f
K12  L1 L2 0.35                 ; dots at a1 and a2
.ends coil_pair
