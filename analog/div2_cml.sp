* div2_cml -- CML master-slave divide-by-2 from tank 1, then CML-to-CMOS: out rail to rail at
* 3.0 GHz (6.0 GHz mode) or 2.0 GHz (4.0 GHz mode), driving div_tspc_812 over 40 um (8 fF).
* Budget <= 2.5 mW at tt (Ditmo architecture, Blocks and ports).
*
* Input: inp/inn are the tank nodes a1/b1 (0.8 to 1.1 V peak differential, common mode near
* vdd/2, set by the VCO core). They are AC coupled (MIM) onto the clock gates, which are biased
* at vb = 0.7 V (0.58 vdd) from an rppd divider: the latches' tails need the clock pair's source
* above ~0.2 V, which a direct gate drive at the tank's ~0.6 V common mode does not give, and the
* divider no longer depends on where the VCO sets its common mode. Cc = 38 fF (5 x 5 um MIM,
* 1.53 fF/um2 measured) against ~7 fF of clock gates passes ~85 % of the swing; Rb = 20 kohm puts
* the high-pass corner at 1/(2 pi 20k 45f) = 180 MHz, a decade below 2 GHz... and 22x below 4 GHz.
* The MIM's bottom plate faces the tank (its substrate parasitic, not modelled, adds to the tank
* and not to the attenuation).
*
* Latches: master tracks while inp is high, slave while inn is high; resistive rppd loads.
* Tail 6 units of the icml mirror (docs/ports: 4u/0.5u at 50 uA a unit) = 300 uA a latch;
* R = 1.6 kohm gives 0.48 V single-ended swing (IR), output common mode 0.96 V;
* output node ~14 fF (track gate 3u + latch gate 2u at 1.6 fF/um, drains 5u at 0.95 fF/um, 1 fF
* wire; gmid_nmos.csv, L = 0.13 um): tau = 22 ps against an 83 ps half period at 6.0 GHz.
*
* CML-to-CMOS: a push-pull converter. An NMOS pair on the slave outputs feeds two PMOS diodes;
* one is mirrored straight to node oa, the other through an NMOS mirror, so oa is pushed up or
* pulled down by the full mirrored current and swings rail to rail (a single mirror load would
* stop ~0.5 V above ground, at the pair's source). Two inverters then drive out.
.subckt div2_cml inp inn icml out vdd vss
* ---- input coupling and clock-gate bias ----
XCcp inp gp cap_cmim w=5u l=5u        ; 38 fF (1.53 fF/um2 at tt): 85 % of the tank swing onto ~7 fF of gates
XCcn inn gn cap_cmim w=5u l=5u        ; as XCcp
XRbp gp vb vss rppd w=0.5u l=37u      ; 20 kohm (267 ohm/sq measured): 180 MHz high-pass corner with Cc + gates
XRbn gn vb vss rppd w=0.5u l=37u      ; as XRbp
XRb1 vdd vb vss rppd w=0.5u l=47u     ; divider top 25 kohm: vb = 35/60 vdd = 0.70 V, 20 uA (24 uW)
XRb2 vb vss vss rppd w=0.5u l=66u     ; divider bottom 35 kohm
XCvb vb vss cap_cmim w=10u l=10u      ; 150 fF: holds vb against the gates' coupled current
* ---- master latch: tracks while gp is high; outputs mx (= not sy) and my ----
XM1 mx sy mt  vss sg13_lv_nmos w=3u l=0.13u  ; track pair: 150 uA at balance, 50 uA/um, gm/ID ~ 8 (gmid_nmos.csv)
XM2 my sx mt  vss sg13_lv_nmos w=3u l=0.13u  ; as XM1
XM3 mx my ml  vss sg13_lv_nmos w=2u l=0.13u  ; latch pair: gm ~ 1.1 mS x 1.6 kohm = 1.8 > 1 to hold
XM4 my mx ml  vss sg13_lv_nmos w=2u l=0.13u  ; as XM3
XM5 mt gp mc  vss sg13_lv_nmos w=3u l=0.13u  ; clock pair: switched by ~0.4 V of gate swing; 3u keeps Vgs ~0.7 V at 300 uA
XM6 ml gn mc  vss sg13_lv_nmos w=3u l=0.13u  ; as XM5
XM7 mc icml vss vss sg13_lv_nmos w=4u l=0.5u m=6 ; tail: 6 icml units = 300 uA
XR1 vdd mx vss rppd w=1u l=6u         ; 1.6 kohm: 0.48 V swing at 300 uA
XR2 vdd my vss rppd w=1u l=6u         ; as XR1
* ---- slave latch: tracks while gn is high; outputs sx (= not mx) and sy ----
XM11 sx mx st  vss sg13_lv_nmos w=3u l=0.13u ; as XM1
XM12 sy my st  vss sg13_lv_nmos w=3u l=0.13u ; as XM1
XM13 sx sy sl  vss sg13_lv_nmos w=2u l=0.13u ; as XM3
XM14 sy sx sl  vss sg13_lv_nmos w=2u l=0.13u ; as XM3
XM15 st gn sc  vss sg13_lv_nmos w=3u l=0.13u ; as XM5
XM16 sl gp sc  vss sg13_lv_nmos w=3u l=0.13u ; as XM5
XM17 sc icml vss vss sg13_lv_nmos w=4u l=0.5u m=6 ; as XM7
XR11 vdd sx vss rppd w=1u l=6u        ; as XR1
XR12 vdd sy vss rppd w=1u l=6u        ; as XR1
* ---- CML-to-CMOS, push-pull ----
XC1 cpl sx ccs vss sg13_lv_nmos w=2u l=0.13u  ; converter pair: 100 uA steered by 0.48 V of swing
XC2 cpr sy ccs vss sg13_lv_nmos w=2u l=0.13u  ; as XC1
XC3 ccs icml vss vss sg13_lv_nmos w=4u l=0.5u m=2 ; tail: 2 icml units = 100 uA
XC4 cpl cpl vdd vdd sg13_lv_pmos w=6u l=0.13u ; PMOS diode: 17 uA/um, Vsg ~0.63 V keeps the pair's drain at ~0.57 V (gmid_pmos.csv)
XC5 cpr cpr vdd vdd sg13_lv_pmos w=6u l=0.13u ; as XC4
XC6 oa  cpl vdd vdd sg13_lv_pmos w=6u l=0.13u ; 1:1 mirror: pushes 100 uA into oa while sx is high
XC7 cnm cpr vdd vdd sg13_lv_pmos w=6u l=0.13u ; 1:1 mirror into the NMOS diode
XC8 cnm cnm vss vss sg13_lv_nmos w=3u l=0.13u ; NMOS diode: 33 uA/um, Vgs ~0.66 V
XC9 oa  cnm vss vss sg13_lv_nmos w=3u l=0.13u ; 1:1 mirror: pulls 100 uA out of oa while sy is high
XI1 ob oa vdd vdd sg13_lv_pmos w=2u l=0.13u   ; scale 2 inverter (delay_inv.csv): light load on oa
XI2 ob oa vss vss sg13_lv_nmos w=1u l=0.13u   ; as XI1
XI3 out ob vdd vdd sg13_lv_pmos w=4u l=0.13u  ; scale 4 into 8 fF of wire + ~10 fF of prescaler clock: 34 ps (delay_inv.csv, 20 fF)
XI4 out ob vss vss sg13_lv_nmos w=2u l=0.13u  ; as XI3
* wire allowance until drawn: 1 fF on every internal switching node (architecture, wire loads)
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 mx vss 1f
Cw4 my vss 1f
Cw5 sx vss 1f
Cw6 sy vss 1f
Cw7 oa vss 1f
Cw8 ob vss 1f
Cw9 cpl vss 1f
Cw10 cpr vss 1f
Cw11 cnm vss 1f
.ends div2_cml
