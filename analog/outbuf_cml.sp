* outbuf_cml -- CML buffer from tank 2 into the serializer input (60 fF a side)
*
* Tails are units of bias_beta's icml (NMOS 8u/0.5u, two 4u fingers); a stage of n units and
* load R swings n x 0.75 vdd x R / 18 kohm single-ended at every corner. Input stage
* outbuf_cml_in: tank -> MIM -> pair gates at 0.9 vdd; it also serves as the dummy on tank 1.
* Five stages, all pairs at about 50 uA/um. At 6 GHz a stage's gain is near its gm over the next
* stage's gate: small pairs with high loads ahead (0.6 to 0.9 V drops), the large pair last.
* The high drops leave the next tails 0.11 to 0.17 V at ss (0.29 V in the replica): ~5 % less
* current there. Every edge is made by the same pairs, so the duty cycle is the tank's.
.subckt outbuf_cml inp inn icml outp outn vdd vss
* ---- input stage ----
Xin inp inn icml ap an vdd vss outbuf_cml_in
* ---- gain stage 1 ----
XA1 bn ap ac vss sg13_lv_nmos w=4u l=0.13u      ; 50 uA/um at balance: a light load on the input stage
XA2 bp an ac vss sg13_lv_nmos w=4u l=0.13u
XA3 ac icml vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ; tail: 8 units
XRA1 vdd bn vss rppd w=1u l=7.565u               ; 2 kohm: 0.8 V
XRA2 vdd bp vss rppd w=1u l=7.565u
* ---- gain stage 2 ----
XB1 gn bp bc vss sg13_lv_nmos w=5u l=0.13u      ; 50 uA/um at balance
XB2 gp bn bc vss sg13_lv_nmos w=5u l=0.13u
XB3 bc icml vss vss sg13_lv_nmos w=80u l=0.5u ng=20 ; tail: 10 units
XRB1 vdd gn vss rppd w=1u l=6.796u               ; 1.8 kohm: 0.9 V
XRB2 vdd gp vss rppd w=1u l=6.796u
* ---- driver stage: swings the output pair's gates ----
XD1 dn gp dc vss sg13_lv_nmos w=7u l=0.13u      ; 50 uA/um at balance
XD2 dp gn dc vss sg13_lv_nmos w=7u l=0.13u
XD3 dc icml vss vss sg13_lv_nmos w=112u l=0.5u ng=28 ; tail: 14 units
XRD1 vdd dn vss rppd w=1u l=4.269u              ; 1.14 kohm: 0.8 V into the output pair's gates
XRD2 vdd dp vss rppd w=1u l=4.269u
* ---- output stage ----
XM1 outn dp cs vss sg13_lv_nmos w=12u l=0.13u    ; 54 uA/um at balance: gate kept small for the driver
XM2 outp dn cs vss sg13_lv_nmos w=12u l=0.13u
XM3 cs icml vss vss sg13_lv_nmos w=208u l=0.5u ng=52 ; tail: 26 units, 1.3 mA
XR1 vdd outn vss rppd w=2u l=4.607u              ; 615 ohm: 0.8 V, common mode ~0.8 V; 2u: less plate than 4u
XR2 vdd outp vss rppd w=2u l=4.607u
* wire allowance until drawn
Cw1 dn vss 1f
Cw2 dp vss 1f
Cw3 dc vss 1f
Cw4 cs vss 1f
Cw5 ap vss 1f
Cw6 an vss 1f
Cw7 gp vss 1f
Cw8 gn vss 1f
Cw9 bc vss 1f
Cw10 bp vss 1f
Cw11 bn vss 1f
Cw12 ac vss 1f
.ends outbuf_cml

* outbuf_cml_in -- the buffer's input stage: AC-coupled pair, also the dummy buffer input on tank 1
.subckt outbuf_cml_in inp inn icml op on vdd vss
XCcp gp inp cap_cmim w=6.3u l=6.3u    ; 60 fF, ~4x the gate: ~80 % of the swing; bottom plate on the tank
XCcn gn inn cap_cmim w=6.3u l=6.3u
XRbp gp vb vss rppd w=0.5u l=96u      ; 50 kohm: little loss on the tank
XRbn gn vb vss rppd w=0.5u l=96u
XRb1 vdd vb vss rppd w=0.5u l=19u     ; vb = 0.9 vdd: room for 50 uA/um
XRb2 vb vss vss rppd w=0.5u l=173u
XCvb vb vss cap_cmim w=10u l=10u      ; holds vb
XN1 on gp cs vss sg13_lv_nmos w=6u l=0.13u     ; 50 uA/um at balance: fT ~30 GHz
XN2 op gn cs vss sg13_lv_nmos w=6u l=0.13u
XN3 cs icml vss vss sg13_lv_nmos w=96u l=0.5u ng=24 ; tail: 12 units
XRL1 vdd on vss rppd w=1u l=3.719u    ; 1 kohm: 0.6 V, gain ahead of the small first pair
XRL2 vdd op vss rppd w=1u l=3.719u
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 op vss 1f
Cw4 on vss 1f
Cw5 cs vss 1f
.ends outbuf_cml_in
