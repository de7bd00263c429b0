* vco_core -- two single-ended complementary (SEC) class-C cores on the coupled tanks of coil_pair,
* with the coupling capacitor Cc, the mode switches Sx / Sy, and per tank a 5-bit MIM coarse bank
* and a 6-bit MOS fine bank (Ditmo architecture, VCO core; Class-C MS-SEC VCO paper, section II).
* FIRST CUT: sizes are first estimates, to be replaced by measured ones (vco bench).
*
* Tank k is the coil (in coil_pair) from ak to bk. Core k: PMOS MPk from vdd drives ak, NMOS MNk
* drives bk; each gate is AC-coupled through CB from the opposite tank end (paper, section II-A/B).
* Bias and swing limit (review finding R5): the NMOS sources sit on a tail current source with a
* large MIM capacitor (MTk, CTk), so the DC current, and with it the swing, is set by a current.
* A fixed PMOS gate level in series with a current source leaves the tank common mode undefined,
* so each gate's RB returns to the opposite tank end (the tank's DC level), offset by a small
* current from bias_beta: the PMOS gate sits dVp = I_lsp*RB above the tank, the NMOS gate
* dVn = I_lsn*RB below it. The PMOS then sets the common mode (vcm = vdd - dVp - Vsg) and the
* saturation bounds of paper eqs. 5 and 6 become V_T/2 <= (dV + Vth) / (1 + Av).
* vbn / vbp are the gate voltages of bias_beta's diode references (50 uA in an NMOS 8u/0.5u and
* in a PMOS 16u/0.5u): a device of m such units on them carries m x 50 uA.
* Logic inputs are 0 / vdd. A code bit at vdd switches its capacitor in (lower frequency).
* mode_hi = vdd: high mode, 6.0 GHz (Sy on); mode_hi = 0: low mode, 4.0 GHz (Sx on).
* en = 0: tails off, PMOS gates pulled to vdd, NMOS gates to vss.
.subckt vco_core a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ en vdd vss

* ---- control logic: own inverters (0 / vdd in) ----
XIen   enb  en      vdd vss vco_inv             ; en_b for the gate pull-downs
XImh   mhb  mode_hi vdd vss vco_inv             ; mode_hi inverted
XImh2  mh   mhb     vdd vss vco_inv             ; mode_hi buffered (switch gates)

* ---- core 1 ----
XMP1  a1 gp1 vdd vdd sg13_lv_pmos w=900u l=0.13u ng=180  ; gm/ID ~16 at 2.3 mA (sweep, 2.5 uA/um)
XMN1  b1 gn1 sn1 vss sg13_lv_nmos w=450u l=0.13u ng=90   ; gm/ID ~16 at 2.3 mA (5 uA/um)
XCBP1 gp1 b1 cap_cmim w=55u l=55u                         ; CB
XRBP1 gp1 b1 vss rppd w=1u l=7.5u                         ; RB = 2 kohm: f_c << 4 GHz
XCBN1 gn1 a1 cap_cmim w=45u l=45u                         ; CB
XRBN1 gn1 a1 vss rppd w=1u l=7.5u                         ; RB = 2 kohm
XMLP1 gp1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u           ; 50 uA into RB: dVp = 0.1 V
XMPU1 gp1 en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; en low: PMOS gate to vdd
XMPD1 gn1 enb vss vss sg13_lv_nmos w=1u l=0.13u           ; en low: NMOS gate to vss
XMT1  sn1 tg1 vss vss sg13_lv_nmos w=2560u l=0.5u ng=160  ; tail: 64 vbn units = 3.2 mA at start-up
XCT1  sn1 vss cap_cmim w=63u l=63u                        ; 6 pF tail capacitor
XCF1  a1 b1 cap_cmim w=18.6u l=18.6u                      ; fixed tank capacitor
XMG1  vbn en tgs1 vss sg13_lv_nmos w=2u l=0.13u           ; en: vbn to the tail gate
XRG1  tgs1 tg1 vss rppd w=1u l=19u                         ; R_tg: detector current lowers tg1
XMGO1 tg1 enb vss vss sg13_lv_nmos w=2u l=0.13u           ; en low: tail off
XMZ1  q1 gp1 a1 a1 sg13_lv_pmos w=40u l=0.13u ng=8      ; PMOS triode-edge detector: on when a1 - gp1 > |Vthp|
XMW1  qp1 gn1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=8     ; NMOS triode-edge detector: on when gn1 - b1 > Vthn
XMQP1 qp1 qp1 vdd vdd sg13_lv_pmos w=4u l=0.5u          ; NMOS detector current, diode
XMQM1 q1 qp1 vdd vdd sg13_lv_pmos w=4u l=0.5u           ; ... mirrored into q1
XMQ1  q1 q1 vss vss sg13_lv_nmos w=2u l=0.5u            ; sum of both detectors, diode
XMS1  tg1 q1 vss vss sg13_lv_nmos w=2u l=0.5u           ; ... mirrored out of the tail gate
Cw1p  gp1 vss 1f                                          ; wire allowance
Cw1n  gn1 vss 1f

* ---- core 2 (as core 1) ----
XMP2  a2 gp2 vdd vdd sg13_lv_pmos w=900u l=0.13u ng=180
XMN2  b2 gn2 sn2 vss sg13_lv_nmos w=450u l=0.13u ng=90
XCBP2 gp2 b2 cap_cmim w=55u l=55u
XRBP2 gp2 b2 vss rppd w=1u l=7.5u
XCBN2 gn2 a2 cap_cmim w=45u l=45u
XRBN2 gn2 a2 vss rppd w=1u l=7.5u
XMLP2 gp2 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u
XMPU2 gp2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPD2 gn2 enb vss vss sg13_lv_nmos w=1u l=0.13u
XMT2  sn2 tg2 vss vss sg13_lv_nmos w=2560u l=0.5u ng=160
XCT2  sn2 vss cap_cmim w=63u l=63u
XCF2  a2 b2 cap_cmim w=18.6u l=18.6u
XMG2  vbn en tgs2 vss sg13_lv_nmos w=2u l=0.13u
XRG2  tgs2 tg2 vss rppd w=1u l=19u
XMGO2 tg2 enb vss vss sg13_lv_nmos w=2u l=0.13u
XMZ2  q2 gp2 a2 a2 sg13_lv_pmos w=40u l=0.13u ng=8      ; PMOS triode-edge detector: on when a2 - gp2 > |Vthp|
XMW2  qp2 gn2 b2 vss sg13_lv_nmos w=40u l=0.13u ng=8     ; NMOS triode-edge detector: on when gn2 - b2 > Vthn
XMQP2 qp2 qp2 vdd vdd sg13_lv_pmos w=4u l=0.5u          ; NMOS detector current, diode
XMQM2 q2 qp2 vdd vdd sg13_lv_pmos w=4u l=0.5u           ; ... mirrored into q2
XMQ2  q2 q2 vss vss sg13_lv_nmos w=2u l=0.5u            ; sum of both detectors, diode
XMS2  tg2 q2 vss vss sg13_lv_nmos w=2u l=0.5u           ; ... mirrored out of the tail gate
Cw2p  gp2 vss 1f
Cw2n  gn2 vss 1f

* ---- coupling capacitor and mode switches ----
XCc1  a1 b2 cap_cmim w=11.65u l=11.65u                          ; Cc = 0.15 pF (architecture, Frequency plan)
XCc2  a2 b1 cap_cmim w=11.65u l=11.65u
XSy1  a1 b2 mh mhb vdd vss vco_tg wn=40u wp=80u           ; Sy, on in high mode
XSy2  a2 b1 mh mhb vdd vss vco_tg wn=40u wp=80u
XSxa  a1 a2 mhb mh vdd vss vco_tg wn=16u wp=32u           ; Sx, on in low mode
XSxb  b1 b2 mhb mh vdd vss vco_tg wn=16u wp=32u

* ---- coarse bank, shared code, one bank a tank ----
XIc4  c4b coarse4 vdd vss vco_inv
XIc4d c4  c4b     vdd vss vco_inv
XIc3  c3b coarse3 vdd vss vco_inv
XIc3d c3  c3b     vdd vss vco_inv
XIc2  c2b coarse2 vdd vss vco_inv
XIc2d c2  c2b     vdd vss vco_inv
XIc1  c1b coarse1 vdd vss vco_inv
XIc1d c1  c1b     vdd vss vco_inv
XIc0  c0b coarse0 vdd vss vco_inv
XIc0d c0  c0b     vdd vss vco_inv
XK14 a1 b1 c4 c4b vss vco_cbit wm=21.16u wsw=210u ng=42
XK13 a1 b1 c3 c3b vss vco_cbit wm=14.97u wsw=105u ng=21
XK12 a1 b1 c2 c2b vss vco_cbit wm=10.63u wsw=52.8u ng=11
XK11 a1 b1 c1 c1b vss vco_cbit wm=7.59u wsw=27u ng=5
XK10 a1 b1 c0 c0b vss vco_cbit wm=5.45u wsw=13.9u ng=3
XK24 a2 b2 c4 c4b vss vco_cbit wm=21.16u wsw=210u ng=42
XK23 a2 b2 c3 c3b vss vco_cbit wm=14.97u wsw=105u ng=21
XK22 a2 b2 c2 c2b vss vco_cbit wm=10.63u wsw=52.8u ng=11
XK21 a2 b2 c1 c1b vss vco_cbit wm=7.59u wsw=27u ng=5
XK20 a2 b2 c0 c0b vss vco_cbit wm=5.45u wsw=13.9u ng=3

* ---- fine banks: fine_a on tank 1, fine_b on tank 2 (review finding R1) ----
XIa5 fa5 fine_a5 vdd vss vco_inv
XIa4 fa4 fine_a4 vdd vss vco_inv
XIa3 fa3 fine_a3 vdd vss vco_inv
XIa2 fa2 fine_a2 vdd vss vco_inv
XIa1 fa1 fine_a1 vdd vss vco_inv
XIa0 fa0 fine_a0 vdd vss vco_inv
XF15 a1 b1 fa5 vss vco_fbit m=32
XF14 a1 b1 fa4 vss vco_fbit m=16
XF13 a1 b1 fa3 vss vco_fbit m=8
XF12 a1 b1 fa2 vss vco_fbit m=4
XF11 a1 b1 fa1 vss vco_fbit m=2
XF10 a1 b1 fa0 vss vco_fbit m=1
XIb5 fb5 fine_b5 vdd vss vco_inv
XIb4 fb4 fine_b4 vdd vss vco_inv
XIb3 fb3 fine_b3 vdd vss vco_inv
XIb2 fb2 fine_b2 vdd vss vco_inv
XIb1 fb1 fine_b1 vdd vss vco_inv
XIb0 fb0 fine_b0 vdd vss vco_inv
XF25 a2 b2 fb5 vss vco_fbit m=32
XF24 a2 b2 fb4 vss vco_fbit m=16
XF23 a2 b2 fb3 vss vco_fbit m=8
XF22 a2 b2 fb2 vss vco_fbit m=4
XF21 a2 b2 fb1 vss vco_fbit m=2
XF20 a2 b2 fb0 vss vco_fbit m=1
.ends vco_core

* vco_inv -- control inverter (static codes; a 200 fF switch gate settles in < 1 ns)
.subckt vco_inv out in vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u     ; 2x the NMOS: trip point near vdd/2
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw  out vss 1f                                    ; wire allowance
.ends vco_inv

* vco_nand2 -- control NAND
.subckt vco_nand2 out a b vdd vss
XMPa out a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPb out b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNa out a x   vss sg13_lv_nmos w=1u l=0.13u      ; 2x stacked NMOS: trip point near vdd/2
XMNb x   b vss vss sg13_lv_nmos w=1u l=0.13u
Cw  out vss 1f
.ends vco_nand2

* vco_tg -- mode switch: transmission gate. At a tank level of 0.6-0.8 V an NMOS alone has
* only ~0.4 V of drive at ss, 1.14 V (review finding R6); the PMOS half has vcm of drive there.
.subckt vco_tg p q gn gp vdd vss wn=10u wp=20u
XMN p gn q vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/5u+0.5))}
XMP p gp q vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/5u+0.5))}
.ends vco_tg

* vco_cbit -- one differential coarse bit: a - MIM - xa - NMOS switch - xb - MIM - b.
* On: xa, xb pulled to 0 through R, switch gate at vdd (full drive at any corner).
* Off: xa, xb pulled to vdd, switch gate at 0 (Vgs = -vdd).
.subckt vco_cbit a b on off vss wm=5u wsw=10u ng=2
XCa a xa cap_cmim w={wm} l={wm}
XCb b xb cap_cmim w={wm} l={wm}
XMs xa on xb vss sg13_lv_nmos w={wsw} l=0.13u ng={ng}
XRa xa off vss rppd w=0.5u l=38u                   ; 20 kohm: loads the tank < 2 % (off state)
XRb xb off vss rppd w=0.5u l=38u
Cwa xa vss 1f                                      ; wire allowance
Cwb xb vss 1f
.ends vco_cbit

* vco_fbit -- one fine bit: two NMOS varactors (rfmode=1, kit notes) gate to the tank ends,
* source/drain on the control node ctl (inverted code bit: 0 = inverted channel = capacitor in).
.subckt vco_fbit a b ctl vss m=1
XVa ctl a ctl vss sg13_lv_nmos w=0.5u l=0.3u rfmode=1 m={m}
XVb ctl b ctl vss sg13_lv_nmos w=0.5u l=0.3u rfmode=1 m={m}
.ends vco_fbit
