* div2_cml -- CML master-slave divide-by-2 from tank 1, CML-to-CMOS out into div_tspc_812
*
* Tails are units of bias_beta's icml (NMOS 8u/0.5u, two 4u fingers, 50 uA at tt); a stage of
* n units and an rppd load R swings n x 0.75 vdd x R / 18 kohm single-ended at every corner.
* Chain: div2_cml_in (AC-coupled pair, also the dummy /2 input on tank 2) -> clock stage ->
* master and slave latches -> two CML stages -> three inverters. out follows sx.
.subckt div2_cml inp inn icml out vdd vss
* ---- input stage ----
Xin inp inn icml ca cb vdd vss div2_cml_in
* ---- clock stage: ck / ckb for the latches ----
XB1 ckb ca cbc vss sg13_lv_nmos w=6u l=0.13u   ; 33 uA/um at balance
XB2 ck cb cbc vss sg13_lv_nmos w=6u l=0.13u
XB3 cbc icml vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ; tail: 8 units
XRB1 vck ck vss rppd w=0.5u l=2.3u             ; 1.25 kohm: 0.5 V
XRB2 vck ckb vss rppd w=0.5u l=2.3u
XRB0 vdd vck vss rppd w=2u l=1u                ; 150 ohm: clock common mode ~0.89 V, latch tails out of triode
* ---- master latch: tracks while ck is high ----
XM1 mx sy mt vss sg13_lv_nmos w=2u l=0.13u     ; track pair
XM2 my sx mt vss sg13_lv_nmos w=2u l=0.13u
XM3 mx my ml vss sg13_lv_nmos w=3u l=0.13u     ; latch pair wider than the track pair: regenerates at ss, 125 C
XM4 my mx ml vss sg13_lv_nmos w=3u l=0.13u
XM5 mt ck mc vss sg13_lv_nmos w=3u l=0.13u     ; clock pair
XM6 ml ckb mc vss sg13_lv_nmos w=3u l=0.13u
XM7 mc icml vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ; tail: 4 units
XR1 vdd mx vss rppd w=0.5u l=5.3u              ; 2.8 kohm: 0.56 V, enough slave swing for the converter at ss, 125 C
XR2 vdd my vss rppd w=0.5u l=5.41u             ; 2 % longer: an offset that starts the divider
* ---- slave latch: tracks while ckb is high ----
XM11 sx mx st vss sg13_lv_nmos w=2u l=0.13u
XM12 sy my st vss sg13_lv_nmos w=2u l=0.13u
XM13 sx sy sl vss sg13_lv_nmos w=3u l=0.13u
XM14 sy sx sl vss sg13_lv_nmos w=3u l=0.13u
XM15 st ckb sc vss sg13_lv_nmos w=3u l=0.13u
XM16 sl ck sc vss sg13_lv_nmos w=3u l=0.13u
XM17 sc icml vss vss sg13_lv_nmos w=32u l=0.5u ng=8
XR11 vdd sx vss rppd w=0.5u l=5.3u
XR12 vdd sy vss rppd w=0.5u l=5.3u
* ---- CML-to-CMOS ----
XP1 pb1 sx pc1 vss sg13_lv_nmos w=2u l=0.13u   ; stage 1: light on the slave
XP2 pa1 sy pc1 vss sg13_lv_nmos w=2u l=0.13u
XP3 pc1 icml vss vss sg13_lv_nmos w=24u l=0.5u ng=6 ; tail: 3 units
XRp1 vdd pa1 vss rppd w=0.5u l=7.65u           ; 4 kohm: 0.6 V
XRp2 vdd pb1 vss rppd w=0.5u l=7.65u
XQ1 pb pa1 pc2 vss sg13_lv_nmos w=5u l=0.13u   ; stage 2
XQ2 pa pb1 pc2 vss sg13_lv_nmos w=5u l=0.13u
XQ3 pc2 icml vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ; tail: 8 units
XRq1 vdd pa vss rppd w=0.5u l=5.2u             ; 2.75 kohm: I R = 1.1 V, pa from vdd to ~0.4 V
XRq2 vdd pb vss rppd w=0.5u l=5.2u
XA1 oa pa vdd vdd sg13_lv_pmos w=4u l=0.13u    ; Wp/Wn = 4: trip near pa's centre at ss
XA2 oa pa vss vss sg13_lv_nmos w=1u l=0.13u
XA3 od pb vdd vdd sg13_lv_pmos w=4u l=0.13u    ; dummy on pb: equal loads on stage 2
XA4 od pb vss vss sg13_lv_nmos w=1u l=0.13u
XC1 ob oa vdd vdd sg13_lv_pmos w=2u l=0.13u    ; gain: oa is not rail to rail at ss
XC2 ob oa vss vss sg13_lv_nmos w=1u l=0.13u
XI1 out ob vdd vdd sg13_lv_pmos w=4u l=0.13u   ; scale 4: 8 fF of wire + the prescaler's clock
XI2 out ob vss vss sg13_lv_nmos w=2u l=0.13u
* wire allowance until drawn
Cw1 ca vss 1f
Cw2 cb vss 1f
Cw3 ck vss 1f
Cw4 ckb vss 1f
Cw5 mx vss 1f
Cw6 my vss 1f
Cw7 sx vss 1f
Cw8 sy vss 1f
Cw9 pa1 vss 1f
Cw10 pb1 vss 1f
Cw11 pa vss 1f
Cw12 pb vss 1f
Cw13 oa vss 1f
Cw14 ob vss 1f
Cw15 od vss 1f
.ends div2_cml

* div2_cml_in -- the /2's input stage: AC-coupled pair; also the dummy /2 input on tank 2
.subckt div2_cml_in inp inn icml op on vdd vss
XCcp gp inp cap_cmim w=6.3u l=6.3u    ; 60 fF, ~4x the gate: ~80 % of the swing; bottom plate on the tank
XCcn gn inn cap_cmim w=6.3u l=6.3u
XRbp gp vb vss rppd w=0.5u l=96u      ; 50 kohm: little loss on the tank
XRbn gn vb vss rppd w=0.5u l=96u
XRb1 vdd vb vss rppd w=0.5u l=38u     ; vb = 0.8 vdd
XRb2 vb vss vss rppd w=0.5u l=154u
XCvb vb vss cap_cmim w=10u l=10u      ; holds vb
XN1 on gp cs vss sg13_lv_nmos w=6u l=0.13u    ; 33 uA/um at balance
XN2 op gn cs vss sg13_lv_nmos w=6u l=0.13u
XN3 cs icml vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ; tail: 8 units
XRL1 vdd on vss rppd w=1u l=4.45u     ; 1.18 kohm: 0.47 V
XRL2 vdd op vss rppd w=1u l=4.45u
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 op vss 1f
Cw4 on vss 1f
Cw5 cs vss 1f
.ends div2_cml_in
