* div2_cml -- CML master-slave divide-by-2 from tank 1, then CML-to-CMOS: out rail to rail at
* 3.0 GHz (6.0 GHz mode) or 2.0 GHz (4.0 GHz mode), driving div_tspc_812 over 40 um (8 fF).
* Budget <= 2.5 mW at tt (Ditmo architecture, Blocks and ports).
*
* Input: inp/inn are the tank nodes a1/b1 (0.8 to 1.1 V peak differential, common mode near
* vdd/2, set by the VCO core). They are AC coupled (MIM) onto the clock gates, biased at
* vb = 0.75 vdd (0.90 V at tt) by an rppd divider. Why not a direct gate drive at the tank's
* ~0.6 V common mode: the latch is a three-high stack (tail, clock switch, data pair) under a
* 0.96 V output common mode; with the clock gates at 0.6 V the tail sat at 0.1 V, in triode
* (failure note "div2_cml: latch tails in triode"). The divider also frees the latch from where the VCO puts
* its common mode. Cc = 55 fF (6 x 6 um MIM, 1.53 fF/um2 measured) against ~18 fF of clock gates
* passes ~75 % of the swing; Rb = 20 kohm gives a high-pass corner of 1/(2 pi 20k 73f) = 110 MHz.
* Each MIM's bottom plate faces the tank, so its substrate parasitic (not in the kit's model)
* adds to the tank and not to the attenuation.
*
* Latches: master tracks while inp is high, slave while inn is high; rppd loads.
* Tail 6 units of the icml mirror (Ditmo block ports: 4u/0.5u at 50 uA a unit) = 300 uA a latch;
* R = 1.6 kohm: 0.48 V single-ended swing, output common mode 0.96 V.
* Start-up: a CML divider has a symmetric solution (both outputs equal) that a simulator keeps
* unless the loop gain breaks it; with gm R ~2 for both pairs (below) a 2 % longer load on one
* master side (a ~7 mV offset) is enough to start it from the operating point (bench
* div_cml_tran has no initial condition and prints start_ns). Output node ~20 fF (track gate 4u + latch gate 3u at 1.6 fF/um, drains 7u at
* 0.95 fF/um, 2 fF of wire and resistor; gmid_nmos.csv, L = 0.13 um): tau = 32 ps.
*
* CML-to-CMOS: the slave's ~0.3 V pp (at 6.0 GHz input) is too small and too slow for an
* inverter at 3 GHz. Two more CML stages raise it: stage 1 (gain ~2.4) switches stage 2 fully,
* stage 2 swings ~1 V (2.2 kohm x 500 uA) from vdd down to ~0.3 V with ~30 ps edges, which a
* ratio-3 inverter and a scale 4 driver turn into a rail-to-rail out. Inverters AC coupled to the
* small swing and held at their trip point, with or without a second coupling, lost the swing
* or skewed the duty past 75 % at ss (failure note "div2_cml: CML-to-CMOS converters"). All DC
* coupled: nothing to settle at start-up. Currents: latches 0.6 mA, converter 0.8 mA, bias 26 uA.
*
* Measured (benches div_cml_tran, div_cml_fmax, div_tank_loads; ideal tank, 0.9 V pk diff):
* 1.77 mW at 6.0 GHz, tt; divides 2.0 to 8.0 GHz at tt and 2.0 to 7.0 GHz at ss (6.5 GHz with
* 0.8 V pk diff); tank to out ~190 ps at tt; 17.4 fF and 62 uS a tank node at 6.0 GHz, tt
* (12.3 fF unpowered, icml at 0 V).
.subckt div2_cml inp inn icml out vdd vss
* ---- input coupling and clock-gate bias ----
XCcp gp inp cap_cmim w=6u l=6u        ; 55 fF (1.53 fF/um2 at tt): ~75 % of the tank swing onto ~18 fF of gates; bottom plate (MINUS) on the tank
XCcn gn inn cap_cmim w=6u l=6u        ; as XCcp
XRbp gp vb vss rppd w=0.5u l=37u      ; 20 kohm (267 ohm/sq measured): 110 MHz high-pass corner with Cc + gates
XRbn gn vb vss rppd w=0.5u l=37u      ; as XRbp
XRb1 vdd vb vss rppd w=0.5u l=22u     ; divider top 11.7 kohm: vb = 0.75 vdd = 0.90 V at 26 uA (31 uW)
XRb2 vb vss vss rppd w=0.5u l=66u     ; divider bottom 35 kohm
XCvb vb vss cap_cmim w=10u l=10u      ; 150 fF: holds vb against the gates' coupled current
* ---- master latch: tracks while gp is high; outputs mx (= not sy) and my ----
XM1 mx sy mt  vss sg13_lv_nmos w=4u l=0.13u  ; track pair: 37 uA/um at balance, gm/ID ~9, gm R ~2.2 (gmid_nmos.csv)
XM2 my sx mt  vss sg13_lv_nmos w=4u l=0.13u  ; as XM1
XM3 mx my ml  vss sg13_lv_nmos w=3u l=0.13u  ; latch pair: 50 uA/um, gm/ID ~8, gm R ~1.9 > 1 to regenerate
XM4 my mx ml  vss sg13_lv_nmos w=3u l=0.13u  ; as XM3
XM5 mt gp mc  vss sg13_lv_nmos w=6u l=0.13u  ; clock switch: 25 uA/um at the crossing, Vgs ~0.68 V leaves the tail ~0.22 V
XM6 ml gn mc  vss sg13_lv_nmos w=6u l=0.13u  ; as XM5
XM7 mc icml vss vss sg13_lv_nmos w=4u l=0.5u m=6 ; tail: 6 icml units = 300 uA
XR1 vdd mx vss rppd w=1u l=6u         ; 1.6 kohm: 0.48 V swing at 300 uA
XR2 vdd my vss rppd w=1u l=6.12u      ; 2 % longer than XR1: a ~7 mV offset that starts the divider (see above)
* ---- slave latch: tracks while gn is high; outputs sx (= not mx) and sy ----
XM11 sx mx st  vss sg13_lv_nmos w=4u l=0.13u ; as XM1
XM12 sy my st  vss sg13_lv_nmos w=4u l=0.13u ; as XM1
XM13 sx sy sl  vss sg13_lv_nmos w=3u l=0.13u ; as XM3
XM14 sy sx sl  vss sg13_lv_nmos w=3u l=0.13u ; as XM3
XM15 st gn sc  vss sg13_lv_nmos w=6u l=0.13u ; as XM5
XM16 sl gp sc  vss sg13_lv_nmos w=6u l=0.13u ; as XM5
XM17 sc icml vss vss sg13_lv_nmos w=4u l=0.5u m=6 ; as XM7
XR11 vdd sx vss rppd w=1u l=6u        ; as XR1
XR12 vdd sy vss rppd w=1u l=6u        ; as XR1
* ---- CML-to-CMOS: two CML gain stages, the second swinging ~1 V, then two inverters ----
XP1 pb1 sx pc1 vss sg13_lv_nmos w=4u l=0.13u   ; stage 1 pair: gm R ~2.4 at 300 uA (gm/ID ~8, gmid_nmos.csv)
XP2 pa1 sy pc1 vss sg13_lv_nmos w=4u l=0.13u   ; as XP1
XP3 pc1 icml vss vss sg13_lv_nmos w=4u l=0.5u m=6 ; tail: 6 icml units = 300 uA
XRp1 vdd pa1 vss rppd w=0.5u l=3.75u          ; 2.0 kohm: 0.6 V swing, enough to switch stage 2 fully (sqrt2 Vov ~0.35 V)
XRp2 vdd pb1 vss rppd w=0.5u l=3.75u          ; as XRp1
XQ1 pb pa1 pc2 vss sg13_lv_nmos w=6u l=0.13u   ; stage 2 pair: 500 uA
XQ2 pa pb1 pc2 vss sg13_lv_nmos w=6u l=0.13u   ; as XQ1; pa follows sx
XQ3 pc2 icml vss vss sg13_lv_nmos w=4u l=0.5u m=10 ; tail: 10 icml units = 500 uA
XRq1 vdd pa vss rppd w=0.5u l=4.1u            ; 2.2 kohm: I R = 1.1 V, pa from vdd down to ~0.35 V (pair in triode)
XRq2 vdd pb vss rppd w=0.5u l=4.1u            ; as XRq1
* pa swings ~0.35 to 1.2 V with 30 ps edges (2.2k x 13 fF): a ratio-3 inverter (trip ~0.62 V) switches on it
XA1 oa pa vdd vdd sg13_lv_pmos w=3u l=0.13u    ; Wp/Wn = 3; light (6 fF) on pa
XA2 oa pa vss vss sg13_lv_nmos w=1u l=0.13u    ; as XA1
XA3 od pb vdd vdd sg13_lv_pmos w=3u l=0.13u    ; dummy of XA1/XA2 on pb: equal loads on both sides of stage 2
XA4 od pb vss vss sg13_lv_nmos w=1u l=0.13u    ; as XA3
XI1 out oa vdd vdd sg13_lv_pmos w=4u l=0.13u   ; scale 4 into 8 fF of wire + ~10 fF of prescaler clock: 35 ps (delay_inv.csv, 20 fF); scale 6 loaded oa so that ss toggled only to 6.5 GHz (7.0 now)
XI2 out oa vss vss sg13_lv_nmos w=2u l=0.13u   ; as XI1
* wire allowance until drawn: 1 fF on every internal switching node (architecture, wire loads)
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 mx vss 1f
Cw4 my vss 1f
Cw5 sx vss 1f
Cw6 sy vss 1f
Cw7 pa vss 1f
Cw8 pb vss 1f
Cw12 pa1 vss 1f
Cw13 pb1 vss 1f
Cw9 oa vss 1f
Cw10 od vss 1f
.ends div2_cml
