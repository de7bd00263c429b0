* outbuf_cml -- CML buffer from tank 2 (inp/inn = a2/b2) into the serializer input: 40 fF a side
* plus 100 um of wire (20 fF) = 60 fF a side in the level above; >= 600 mVppd and <= 1 % duty
* error at 6.0 GHz (budget; rows 500 mVppd, 2 %), also at 4.0 GHz; <= 5.5 mW at tt
* (Ditmo architecture, Blocks and ports; Budgets).
*
* One differential pair with rppd loads, driven straight by the tank through MIM coupling: the
* tank swing (0.8 to 1.1 V peak differential) switches the pair fully, so the output is the tail
* current steered and filtered by R x C, and both edges are made by the same pair (duty error
* comes only from the tank's own asymmetry). The gates are biased at vb = 0.75 vdd (0.90 V): with
* the gates at the tank's ~0.6 V common mode the tail would have no headroom, as in div2_cml
* (failure note "div2_cml: latch tails in triode").
* Swing: single-ended pp = I R tanh(T / 4 tau) for a switched current into R || C.
* I = 2.0 mA (40 icml units), R = 250 ohm: I R = 0.5 V; C = 60 fF load + ~25 fF own drains and
* resistor + 1 fF = ~86 fF: tau = 21 ps, tanh(167 / 86) = 0.96 at 6.0 GHz: ~0.48 V a side,
* ~0.96 Vppd, 1.6x the 600 mVppd budget, leaving room for ss (R +11 %, I lower).
* Output common mode vdd - I R / 2 = 0.95 V.
* Measured (bench outbuf_cml_tran, ideal tank 0.9 V pk diff, 60 fF a side): 6.0 GHz: 1035 mVppd
* at tt, 1046 at ss, 1006 at ff; duty error 0.14 % (a symmetric source: the figure is the bench's
* own resolution, not a tank's asymmetry); 2.34 mW at tt. Input 27.5 fF and 143 uS a tank node
* at 6.0 GHz, tt (19.5 fF unpowered; bench div_tank_loads).
.subckt outbuf_cml inp inn icml outp outn vdd vss
* ---- input coupling and gate bias ----
XCcp gp inp cap_cmim w=10u l=10u      ; 153 fF against ~30 fF of pair gate (16u, gmid_nmos.csv): ~83 % of the swing; bottom plate (MINUS) on the tank
XCcn gn inn cap_cmim w=10u l=10u      ; as XCcp
XRbp gp vb vss rppd w=0.5u l=37u      ; 20 kohm (267 ohm/sq measured): high-pass corner 1/(2 pi 20k 183f) = 43 MHz
XRbn gn vb vss rppd w=0.5u l=37u      ; as XRbp
XRb1 vdd vb vss rppd w=0.5u l=22u     ; divider top 11.7 kohm: vb = 0.75 vdd = 0.90 V at 26 uA (31 uW)
XRb2 vb vss vss rppd w=0.5u l=66u     ; divider bottom 35 kohm
XCvb vb vss cap_cmim w=10u l=10u      ; 150 fF: holds vb against the gates' coupled current
* ---- the pair ----
XM1 outn gp cs vss sg13_lv_nmos w=16u l=0.13u ; 62 uA/um at the crossing: Vgs ~0.75 V, leaves the tail ~0.15 V there and ~0.4 V when switched
XM2 outp gn cs vss sg13_lv_nmos w=16u l=0.13u ; as XM1
XM3 cs icml vss vss sg13_lv_nmos w=4u l=0.5u m=40 ; tail: 40 icml units = 2.0 mA
XR1 vdd outn vss rppd w=4u l=3.75u    ; 250 ohm: I R = 0.5 V; 4 um wide for 2 mA (0.5 mA/um)
XR2 vdd outp vss rppd w=4u l=3.75u    ; as XR1
* wire allowance until drawn: 1 fF on every internal switching node (architecture, wire loads)
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 cs vss 1f
.ends outbuf_cml
