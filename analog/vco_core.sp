* vco_core -- two single-ended complementary (SEC) class-C cores on the coupled tanks of coil_pair,
* with the coupling capacitor Cc, the mode switches Sx / Sy, and per tank a 5-bit MIM coarse bank and
* a 6-bit MOS fine bank (Ditmo architecture, VCO core and Frequency plan; Class-C MS-SEC VCO paper,
* section II). Figures below are from the vco bench (benches/vco.py) at tt, 25 C, unless noted.
*
* Core k (tank k = coil ak -> bk in coil_pair): PMOS MPk from vdd drives ak, NMOS MNk drives bk; each
* gate is AC-coupled through CB from the opposite tank end, with RB from the gate to that same end
* (paper, sections II-A and II-B). RB returns to the tank, not to a fixed level: with the NMOS on a
* tail current source, a PMOS at a fixed gate level is a second current source in series and the
* tank's common mode has no DC definition. Returned to the tank, the PMOS sets the common mode
* (vcm = vdd - Vsg) and the saturation bounds of paper eqs. 5 and 6 read V_T/2 <= Vth / (1 + Av).
* Swing set by a current (review finding R5): the NMOS sources sit on a tail source MTk with a 6 pF
* MIM capacitor. A fixed tail current cannot give both a start-up gain >= 2 and a swing inside the
* bounds at 1.2 V (doc/failures/vco-swing-vs-gain), so the tail is an amplitude loop (architecture,
* VCO core: "or an amplitude loop"): MTk mirrors a diode MDk (x80) fed by vbp units; two triode-edge
* detectors (MZk, MWk), which conduct as their core device comes within a few tens of mV of
* triode, steal current from that feed. Start-up runs at ~3.7 mA a core (loop gain 2.05 high mode,
* 2.7 low mode); the loop settles at ~1.9 mA (high) / ~1.4 mA (low) a core with saturation margins
* of +15..45 mV at tt, 25 C. The steal is capped (MLk) so a start-up overshoot cannot starve the tail.
* OPEN: the loop is slow and rings in the low mode (settles in ~50 ns at 25 C; at -40 C it does not
* settle in 70 ns and the margin reads -44 mV); start-up gain 1.91 at -40 C (doc/failures/vco-cold-low-mode).
* Bias inputs: vbp / vbn are gate voltages of bias_beta's diode references, each unit carrying
* 50 uA: PMOS 16u/0.5u on vbp, NMOS 32u/0.5u (16u fingers) on vbn. Use the same finger width as
* the reference (a 30u single-finger PMOS on vbp carries 22 uA, not 94 uA).
* Logic inputs are 0 / vdd. A code bit at vdd switches its capacitor in (lower frequency).
* mode_hi = vdd: high mode, 6.0 GHz (Sy on); mode_hi = 0: low mode, 4.0 GHz (Sx on).
* en = 0: tail gate and its feed off, PMOS gates to vdd: no oscillation, 6 uA (dev deck on the vco bench deck, tt).
.subckt vco_core a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ en vdd vss

* ---- control logic: own inverters (0 / vdd in) ----
XIen   enb  en      vdd vss vco_inv             ; en inverted: feed switches, tail-gate pull-down
XImh   mhb  mode_hi vdd vss vco_inv             ; mode_hi inverted
XImh2  mh   mhb     vdd vss vco_inv             ; mode_hi buffered (switch gates)

* ---- core 1 ----
XMP1  a1 gp1 vdd vdd sg13_lv_pmos w=900u l=0.13u ng=180   ; 4 uA/um at 3.7 mA: gm/ID ~14 (gmid_pmos.csv, L 0.13), gm 50 mS
XMN1  b1 gn1 sn1 vss sg13_lv_nmos w=450u l=0.13u ng=90    ; 8 uA/um at 3.7 mA: gm/ID ~13 (gmid_nmos.csv), gm 50 mS
XCBP1 gp1 b1 cap_cmim w=68u l=68u                          ; CB 6.9 pF: Av = 0.80 against the PMOS gate load with its Miller Cgd (eq. 2)
XRBP1 gp1 b1 vss rppd w=1u l=7.5u                          ; RB 2 kohm: RB CB corner 12 MHz << 3.6 GHz; gate DC = tank DC
XCBN1 gn1 a1 cap_cmim w=58u l=58u                          ; CB 5.0 pF: Av = 0.85
XRBN1 gn1 a1 vss rppd w=1u l=7.5u                          ; RB 2 kohm
XMPU1 gp1 en vdd vdd sg13_lv_pmos w=1u l=0.13u             ; en low: PMOS gate to vdd
XMT1  sn1 tg1 vss vss sg13_lv_nmos w=2560u l=0.5u ng=160   ; tail: 80 x the diode MD1; 16u fingers as MD1 and the vbn reference
XCT1  sn1 vss cap_cmim w=63u l=63u                         ; 6 pF: 5 ohm at 4 GHz against 1/gm = 20 ohm of MN1 (class-C pulses)
XCF1  a1 b1 cap_cmim w=16.2u l=16.2u                       ; fixed tank C 0.39 pF: centres coarse 0..31 on 6.0 / 4.0 GHz (vco bench)
XMFE1 tf1 enb vdd vdd sg13_lv_pmos w=10u l=0.13u           ; en: feed switch at the supply side (full drive)
XMF1  tg1 vbp tf1 vdd sg13_lv_pmos w=16u l=0.5u            ; feed: 1 vbp unit, 50 uA
XMXE1 tx1 enb tf1 vdd sg13_lv_pmos w=4u l=0.13u            ; en: second feed on
XMFX1 tg1 vbp tx1 vdd sg13_lv_pmos w=4u l=0.5u             ; +14 uA: feed 64 uA, tail diode ~52 uA at rest (standing steal 12 uA)
XMD1  tg1 tg1 vss vss sg13_lv_nmos w=32u l=0.5u ng=2       ; tail diode: 1 vbn unit; low impedance for a fast tail gate
XMGO1 tg1 enb vss vss sg13_lv_nmos w=2u l=0.13u            ; en low: tail off
XMZ1  q1 gp1 a1 a1 sg13_lv_pmos w=200u l=0.13u ng=40       ; PMOS detector: on as a1 - gp1 nears |Vthp| (MP1's triode edge); well on a1, no body effect
XMW1  qp1 gn1 b1 vss sg13_lv_nmos w=160u l=0.13u ng=32     ; NMOS detector: on as gn1 - b1 nears Vthn (MN1's triode edge)
XMQP1 qp1 qp1 vdd vdd sg13_lv_pmos w=4u l=0.5u             ; NMOS detector current, diode
XMQM1 q1 qp1 vdd vdd sg13_lv_pmos w=20u l=0.5u             ; ... x5 into q1: both margins regulate at +40..60 mV (vco bench)
XMQ1  q1 q1 vss vss sg13_lv_nmos w=1u l=0.5u               ; sum of both detectors, diode
XMQB1 q1 vbp vdd vdd sg13_lv_pmos w=1u l=2u                ; 1.2 uA bleed: q1 releases in ~1 ns, no relaxation cycle (doc/failures)
XMS1  tg1 q1 x1 vss sg13_lv_nmos w=1u l=0.5u m=10          ; steal = 10 x the detector current, out of the tail diode's feed
XML1  x1 vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=2        ; caps the steal at 50 uA: the tail keeps >= 1/5 of its start-up current
Cw1p  gp1 vss 1f                                           ; wire allowance
Cw1n  gn1 vss 1f
Cw1q  q1 vss 1f

* ---- core 2 (as core 1) ----
XMP2  a2 gp2 vdd vdd sg13_lv_pmos w=900u l=0.13u ng=180
XMN2  b2 gn2 sn2 vss sg13_lv_nmos w=450u l=0.13u ng=90
XCBP2 gp2 b2 cap_cmim w=68u l=68u
XRBP2 gp2 b2 vss rppd w=1u l=7.5u
XCBN2 gn2 a2 cap_cmim w=58u l=58u
XRBN2 gn2 a2 vss rppd w=1u l=7.5u
XMPU2 gp2 en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT2  sn2 tg2 vss vss sg13_lv_nmos w=2560u l=0.5u ng=160
XCT2  sn2 vss cap_cmim w=63u l=63u
XCF2  a2 b2 cap_cmim w=16.2u l=16.2u
XMFE2 tf2 enb vdd vdd sg13_lv_pmos w=10u l=0.13u
XMF2  tg2 vbp tf2 vdd sg13_lv_pmos w=16u l=0.5u
XMXE2 tx2 enb tf2 vdd sg13_lv_pmos w=4u l=0.13u
XMFX2 tg2 vbp tx2 vdd sg13_lv_pmos w=4u l=0.5u
XMD2  tg2 tg2 vss vss sg13_lv_nmos w=32u l=0.5u ng=2
XMGO2 tg2 enb vss vss sg13_lv_nmos w=2u l=0.13u
XMZ2  q2 gp2 a2 a2 sg13_lv_pmos w=200u l=0.13u ng=40
XMW2  qp2 gn2 b2 vss sg13_lv_nmos w=160u l=0.13u ng=32
XMQP2 qp2 qp2 vdd vdd sg13_lv_pmos w=4u l=0.5u
XMQM2 q2 qp2 vdd vdd sg13_lv_pmos w=20u l=0.5u
XMQ2  q2 q2 vss vss sg13_lv_nmos w=1u l=0.5u
XMQB2 q2 vbp vdd vdd sg13_lv_pmos w=1u l=2u
XMS2  tg2 q2 x2 vss sg13_lv_nmos w=1u l=0.5u m=10
XML2  x2 vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=2
Cw2p  gp2 vss 1f
Cw2n  gn2 vss 1f
Cw2q  q2 vss 1f

* ---- coupling capacitor and mode switches ----
XCc1  a1 b2 cap_cmim w=10.65u l=10.65u                    ; Cc 0.17 pF: low-mode mid-code on 4.0 GHz with the high mode on 6.0 (f ratio 1.5)
XCc2  a2 b1 cap_cmim w=10.65u l=10.65u
XSy1  a1 b2 mh mhb vdd vss vco_tg wn=40u wp=80u           ; Sy, on in high mode: 62 ohm tt, 76 ohm ss 125 C at 0.8 V; loads the low mode below start
XSy2  a2 b1 mh mhb vdd vss vco_tg wn=40u wp=80u
XSxa  a1 a2 mhb mh vdd vss vco_tg wn=16u wp=32u           ; Sx, on in low mode: 156 ohm tt, 191 ohm ss 125 C (high mode has the lower R_T)
XSxb  b1 b2 mhb mh vdd vss vco_tg wn=16u wp=32u

* ---- coarse bank, shared code, one bank a tank ----
* Binary MIM bits, LSB 17.8 fF differential: 31 steps give >= +-7 % in the low mode (the one Cc dilutes)
* with the top step 0.59 % in the high mode (architecture, Frequency plan; vco bench, AC). The two low bits
* are a few % over binary so every step is within 0.1 % of its neighbours (MIM perimeter, switch Coff).
* Switch W ~ C: Ron ~ 2.5 ohm on the MSB, Q of each bit > 30 at 6 GHz.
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
XK14 a1 b1 c4 c4b vss vco_cbit wm=21.48u wsw=216u ng=42
XK13 a1 b1 c3 c3b vss vco_cbit wm=15.19u wsw=108.2u ng=21
XK12 a1 b1 c2 c2b vss vco_cbit wm=10.79u wsw=54.4u ng=11
XK11 a1 b1 c1 c1b vss vco_cbit wm=7.71u wsw=27.8u ng=5
XK10 a1 b1 c0 c0b vss vco_cbit wm=5.53u wsw=14.3u ng=3
XK24 a2 b2 c4 c4b vss vco_cbit wm=21.48u wsw=216u ng=42
XK23 a2 b2 c3 c3b vss vco_cbit wm=15.19u wsw=108.2u ng=21
XK22 a2 b2 c2 c2b vss vco_cbit wm=10.79u wsw=54.4u ng=11
XK21 a2 b2 c1 c1b vss vco_cbit wm=7.71u wsw=27.8u ng=5
XK20 a2 b2 c0 c0b vss vco_cbit wm=5.53u wsw=14.3u ng=3

* ---- fine banks: fine_a on tank 1, fine_b on tank 2 (review finding R1) ----
* Binary NMOS varactor pairs (0.3u/0.175u unit): fine range 0.92 % at coarse 16 in the high mode = 1.54 x
* the largest coarse step (architecture: >= 1.5 x); LSB 0.87 MHz at 6 GHz both tanks together.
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
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u     ; 2x the NMOS: trip point near vdd/2 (delay_inv.csv unit inverter)
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw  out vss 1f                                    ; wire allowance
.ends vco_inv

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
XRa xa off vss rppd w=0.5u l=38u                   ; 20 kohm: the ten off-state resistors load the tank < 2 %
XRb xb off vss rppd w=0.5u l=38u
Cwa xa vss 1f                                      ; wire allowance
Cwb xb vss 1f
.ends vco_cbit

* vco_fbit -- one fine bit: two NMOS varactors (rfmode=1, kit notes) gate to the tank ends,
* source/drain on the control node ctl (inverted code bit: 0 = inverted channel = capacitor in).
.subckt vco_fbit a b ctl vss m=1
XVa ctl a ctl vss sg13_lv_nmos w=0.3u l=0.175u rfmode=1 m={m}   ; unit: 0.87 MHz at 6 GHz (vco bench, AC)
XVb ctl b ctl vss sg13_lv_nmos w=0.3u l=0.175u rfmode=1 m={m}
.ends vco_fbit
