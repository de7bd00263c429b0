* outbuf_cml -- CML buffer from tank 2 into the serializer input (60 fF a side)
*
* Tails are units of bias_beta's icml (NMOS 8u/0.5u, two 4u fingers); a stage of n units and
* load R swings n x 0.75 vdd x R / 18 kohm single-ended at every corner. Input stage
* outbuf_cml_in: tank -> MIM -> pair gates at 0.9 vdd; it also serves as the dummy on tank 1.
* Four limiting stages; every edge is made by the same pairs, so the duty cycle is the tank's.
.subckt outbuf_cml inp inn icml outp outn vdd vss
* ---- input stage ----
Xin inp inn icml ap an vdd vss outbuf_cml_in
* ---- gain stage ----
XG1 gn ap gc vss sg13_lv_nmos w=8u l=0.13u      ; 37 uA/um at balance
XG2 gp an gc vss sg13_lv_nmos w=8u l=0.13u
XG3 gc icml vss vss sg13_lv_nmos w=96u l=0.5u ng=24 ; tail: 12 units
XRG1 vdd gn vss rppd w=1u l=2.95u                ; 800 ohm: 0.48 V into the driver's gates
XRG2 vdd gp vss rppd w=1u l=2.95u
* ---- driver stage: swings the output pair's gates ----
XD1 dn gp dc vss sg13_lv_nmos w=12u l=0.13u     ; 50 uA/um at balance
XD2 dp gn dc vss sg13_lv_nmos w=12u l=0.13u
XD3 dc icml vss vss sg13_lv_nmos w=192u l=0.5u ng=48 ; tail: 24 units
XRD1 vdd dn vss rppd w=2.5u l=3.9u              ; 420 ohm: 0.5 V into ~45 fF of output-pair gate
XRD2 vdd dp vss rppd w=2.5u l=3.9u
* ---- output stage ----
XM1 outn dp cs vss sg13_lv_nmos w=16u l=0.13u    ; 62 uA/um at balance
XM2 outp dn cs vss sg13_lv_nmos w=16u l=0.13u
XM3 cs icml vss vss sg13_lv_nmos w=320u l=0.5u ng=80 ; tail: 40 units, 2 mA
XR1 vdd outn vss rppd w=4u l=3.75u               ; 250 ohm: I R = 0.5 V, tau ~19 ps with 60 fF
XR2 vdd outp vss rppd w=4u l=3.75u
* wire allowance until drawn
Cw1 dn vss 1f
Cw2 dp vss 1f
Cw3 dc vss 1f
Cw4 cs vss 1f
Cw5 ap vss 1f
Cw6 an vss 1f
Cw7 gp vss 1f
Cw8 gn vss 1f
Cw9 gc vss 1f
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
XRL1 vdd on vss rppd w=1u l=2.95u     ; 800 ohm: 0.48 V
XRL2 vdd op vss rppd w=1u l=2.95u
Cw1 gp vss 1f
Cw2 gn vss 1f
Cw3 op vss 1f
Cw4 on vss 1f
Cw5 cs vss 1f
.ends outbuf_cml_in
