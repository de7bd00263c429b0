* coil_pair -- the two coupled tank coils of the mode-switching VCO, a pi model of each coil.
* Coil k runs from ak to bk (the class-C PMOS drives ak, the NMOS drives bk). Kept outside the
* drawn vco_core (Ditmo architecture, Frequency plan; kit notes: the kit has no inductor model).
*
* L = 0.6 nH and k = 0.35 (architecture, Frequency plan). Dot convention: L1 is written a1 -> b1 and
* L2 a2 -> b2 with positive k, so a current entering a1 and one entering a2 aid. Then
*   high mode (a1 moves with b2, a2 with b1: v(a1,b1) = -v(a2,b2), i1 = -i2): L - M = 0.39 nH,
*   low mode  (a1 with a2, b1 with b2:        v(a1,b1) = +v(a2,b2), i1 = +i2): L + M = 0.81 nH,
* as the architecture's mode formulas require (Class-C MS-SEC VCO paper, section II-A).
*
* Loss: series Rs and parallel Rp with Rs*Rp = L^2 w1 w2 put the coil's Q maximum at
* sqrt(w1 w2) (4.9 GHz), so Q is equal at w1 = 2 pi 4.0 GHz and w2 = 2 pi 6.0 GHz:
*   1/Q = Rs/(w L) + w L/Rp  ->  Rs = L w1 w2 / (Q (w1 + w2)) = 0.8225 ohm,
*                                Rp = L^2 w1 w2 / Rs             = 414.7 ohm    (Q = 11.0 at both).
* Shunt C to substrate: 20 fF at each end of each coil (a two-turn 0.6 nH coil on the top metal,
* about 40 fF in all, split between its ends).
.subckt coil_pair a1 b1 a2 b2 vss
L1  a1 m1 0.6n                  ; L = 0.6 nH (architecture, Frequency plan)
Rs1 m1 b1 0.8225                ; Rs = L w1 w2 / (Q (w1 + w2)), Q = 11
Rp1 a1 b1 414.7                 ; Rp = L^2 w1 w2 / Rs
Cs1a a1 vss 20f                 ; shunt C to substrate, a1 end
Cs1b b1 vss 20f                 ; shunt C to substrate, b1 end
L2  a2 m2 0.6n                  ; as coil 1
Rs2 m2 b2 0.8225
Rp2 a2 b2 414.7
Cs2a a2 vss 20f
Cs2b b2 vss 20f
K12 L1 L2 0.35                  ; k = 0.35 (architecture, Frequency plan); dots at a1 and a2
.ends coil_pair
