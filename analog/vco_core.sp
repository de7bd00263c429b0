* vco_core -- two class-C complementary cores on coupled tanks
*
* Single-ended cores with a tail code, a swing detector, mode switches and the tuning banks.
* Tank k is the coil ak -> bk (coil_pair); the PMOS drives ak, the NMOS bk. Logic inputs 0 / vdd; a
* code bit at vdd adds capacitance; mode_hi = vdd is the 6.0 GHz mode. Tail: (13 + code) bias_beta
* half units of 25 uA a core, 7 more in the high mode; code 15 fully on. sat_ok (CMOS) is high while
* no core device comes near triode. en = 0: no oscillation; 13 uA left in the comparator.
*
* Capacitance inventory, tank 1, high mode, differential fF (vco_cap bench, tt, tail code 5):
*   core devices with their gate networks (remainder)   526
*   fixed MIM a-b                                        166
*   coarse bank, five bits off (on - off: 187)            55
*   fine bank, 63 units off (on - off: 14)                10
*   mode switches: Sy on (in phase) 12, Sx off 9          21
*   input stages 15, wire 6, injector 1.5 (45 fF a node)  23
*   coil shunt, 25 fF an end                              13
*   saturation detector (estimate)                         3
*   total at coarse 0, fine 0 (AC resonance, 6.31 GHz)   815
*   C / (1 + range)^2 for 6.0 GHz and +4.5 %: 902 / 1.092 = 826 >= 815 (AC); the transient runs
*   ~0.8 % above the AC resonance: +6.1 % at coarse 0, -4.7 % at coarse 31 (vco bench, tt).
.subckt vco_core a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 en sat_ok vdd vss

* control
XIen  enb  en      vdd vss vco_inv
XImh  mhb  mode_hi vdd vss vco_inv

* tail gate line: vbn while en, else 0
XMTe  vbn en  vt  vss sg13_lv_nmos w=4u l=0.13u
XMTo  vt  enb vss vss sg13_lv_nmos w=1u l=0.13u

* core 1: PMOS drives a1, NMOS drives b1, gates return to the tank
XMP1  a1  gp1 vdd vdd sg13_lv_pmos w=500u l=0.2u ng=100   ; L 0.2: lower Vth than 0.13, start-up at ss -40 C
XMN1  b1  gn1 sn1 vss sg13_lv_nmos w=250u l=0.2u ng=50     ; gm near the PMOS's
XCBP1 gp1 b1  cap_cmim w=61u l=61u                    ; 5.6 pF: Av ~0.85 against the gate's Miller load
XRBP1 gp1 b1  vss rppd w=1u l=7.5u                    ; gate DC = tank DC
XCBN1 gn1 a1  cap_cmim w=53u l=53u                    ; 4.2 pF: Av ~0.89
XRBN1 gn1 a1  vss rppd w=1u l=7.5u
XMPU1 gp1 en  vdd vdd sg13_lv_pmos w=1u l=0.13u       ; en low: PMOS off
XT1   sn1 vt tail3 tail2 tail1 tail0 mode_hi en vss vco_tail
Cw1p  gp1 vss 1f
Cw1n  gn1 vss 1f

* core 2
XMP2  a2  gp2 vdd vdd sg13_lv_pmos w=500u l=0.2u ng=100
XMN2  b2  gn2 sn2 vss sg13_lv_nmos w=250u l=0.2u ng=50
XCBP2 gp2 b2  cap_cmim w=61u l=61u
XRBP2 gp2 b2  vss rppd w=1u l=7.5u
XCBN2 gn2 a2  cap_cmim w=53u l=53u
XRBN2 gn2 a2  vss rppd w=1u l=7.5u
XMPU2 gp2 en  vdd vdd sg13_lv_pmos w=1u l=0.13u
XT2   sn2 vt tail3 tail2 tail1 tail0 mode_hi en vss vco_tail
Cw2p  gp2 vss 1f
Cw2n  gn2 vss 1f

* saturation detector: on as a core device nears triode
XMZ1  qn  gp1 a1  a1  sg13_lv_pmos w=6u l=0.2u        ; on as a1 - gp1 nears |Vthp|, MP1's triode edge; L as MP1
XMW1  qp  gn1 b1  vss sg13_lv_nmos w=6u l=0.2u        ; on as gn1 - b1 nears Vthn, MN1's triode edge
XMZ2  qn  gp2 a2  a2  sg13_lv_pmos w=6u l=0.2u
XMW2  qp  gn2 b2  vss sg13_lv_nmos w=6u l=0.2u
XMQP  qp  qp  vdd vdd sg13_lv_pmos w=2u l=0.5u
XMQP2 qn  qp  vdd vdd sg13_lv_pmos w=2u l=0.5u
XMQB  qn  vbp vdd vdd sg13_lv_pmos w=6u l=4u ng=6     ; 3.5 uA standing: qn releases in ~0.5 ns
XMQN  qn  qn  vss vss sg13_lv_nmos w=1u l=2u          ; L 2u: no DIBL error in the 1:2 copy
XMQN2 x   qn  vss vss sg13_lv_nmos w=2u l=2u ng=2
XMQR  x   vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u      ; trips at ~0.5 uA of detector current, plus XMQS's
XMQS  qn  vbn vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ; weak inversion: raises the trip when hot, as the detectors' current
XIq1  xb  x   vdd vss vco_inv
XIq2  sat_ok xb vdd vss vco_inv
Cwqn  qn  vss 1f
Cwqp  qp  vss 1f
Cwx   x   vss 1f

* coupling capacitors and mode switches
XCc1  a1  b2  cap_cmim w=8.4u l=8.4u                  ; with L + M: low mode on 4.0 GHz, centred between bcs and wcs passives
XCc2  a2  b1  cap_cmim w=8.4u l=8.4u
XSy1  a1  b2  mode_hi mhb vss vco_cbit wm=36.5u wsw=12u ng=2 lr=190u   ; 2 pF, ~50 ohm: most loss in the unwanted mode
XSy2  a2  b1  mode_hi mhb vss vco_cbit wm=36.5u wsw=12u ng=2 lr=190u
XSxa  a1  a2  mhb mode_hi vss vco_cbit wm=36.5u wsw=12u ng=2 lr=190u
XSxb  b1  b2  mhb mode_hi vss vco_cbit wm=36.5u wsw=12u ng=2 lr=190u

* fixed tank capacitance
XCF1  a1  b1  cap_cmim w=10.52u l=10.52u              ; coarse 16 near 6.0 GHz
XCF2  a2  b2  cap_cmim w=10.52u l=10.52u

* coarse bank, 5-bit binary MIM, one a tank
XIc4  c4b coarse4 vdd vss vco_inv
XIc3  c3b coarse3 vdd vss vco_inv
XIc2  c2b coarse2 vdd vss vco_inv
XIc1  c1b coarse1 vdd vss vco_inv
XIc0  c0b coarse0 vdd vss vco_inv
XK14  a1 b1 coarse4 c4b vss vco_cbit wm=12.75u wsw=132u ng=26 lr=76u
XK13  a1 b1 coarse3 c3b vss vco_cbit wm=9.11u wsw=67u ng=13 lr=76u
XK12  a1 b1 coarse2 c2b vss vco_cbit wm=6.55u wsw=35u ng=7 lr=76u
XK11  a1 b1 coarse1 c1b vss vco_cbit wm=4.8u wsw=18.6u ng=4 lr=76u
XK10  a1 b1 coarse0 c0b vss vco_cbit wm=3.61u wsw=10.6u ng=2 lr=76u   ; bits 0-3 above binary: their fixed parasitics
XK24  a2 b2 coarse4 c4b vss vco_cbit wm=12.75u wsw=132u ng=26 lr=76u
XK23  a2 b2 coarse3 c3b vss vco_cbit wm=9.11u wsw=67u ng=13 lr=76u
XK22  a2 b2 coarse2 c2b vss vco_cbit wm=6.55u wsw=35u ng=7 lr=76u
XK21  a2 b2 coarse1 c1b vss vco_cbit wm=4.8u wsw=18.6u ng=4 lr=76u
XK20  a2 b2 coarse0 c0b vss vco_cbit wm=3.61u wsw=10.6u ng=2 lr=76u

* fine banks, 6-bit binary MOS capacitors: fine_a on tank 1, fine_b on tank 2
XIa5  fa5 fine_a5 vdd vss vco_inv wn=12.8u wp=12.8u ng=6   ; ctl an AC ground: R << 1/(w C) of the bit
XIa4  fa4 fine_a4 vdd vss vco_inv wn=6.4u wp=6.4u ng=3
XIa3  fa3 fine_a3 vdd vss vco_inv wn=3.2u wp=3.2u ng=2
XIa2  fa2 fine_a2 vdd vss vco_inv wn=1.6u wp=1.6u ng=1
XIa1  fa1 fine_a1 vdd vss vco_inv wn=0.8u wp=1u ng=1
XIa0  fa0 fine_a0 vdd vss vco_inv wn=0.5u wp=1u ng=1
XF15  a1 fa5 vss vco_fbit units=32
XF14  a1 fa4 vss vco_fbit units=16
XF13  a1 fa3 vss vco_fbit units=8
XF12  a1 fa2 vss vco_fbit units=4
XF11  a1 fa1 vss vco_fbit units=2
XF10  a1 fa0 vss vco_fbit units=1
XIb5  fb5 fine_b5 vdd vss vco_inv wn=12.8u wp=12.8u ng=6
XIb4  fb4 fine_b4 vdd vss vco_inv wn=6.4u wp=6.4u ng=3
XIb3  fb3 fine_b3 vdd vss vco_inv wn=3.2u wp=3.2u ng=2
XIb2  fb2 fine_b2 vdd vss vco_inv wn=1.6u wp=1.6u ng=1
XIb1  fb1 fine_b1 vdd vss vco_inv wn=0.8u wp=1u ng=1
XIb0  fb0 fine_b0 vdd vss vco_inv wn=0.5u wp=1u ng=1
XF25  a2 fb5 vss vco_fbit units=32
XF24  a2 fb4 vss vco_fbit units=16
XF23  a2 fb3 vss vco_fbit units=8
XF22  a2 fb2 vss vco_fbit units=4
XF21  a2 fb1 vss vco_fbit units=2
XF20  a2 fb0 vss vco_fbit units=1
.ends vco_core

* vco_tail -- class-C tail of one core: 13 + code (+ 7 in the high mode) half units, fully on at code 15
.subckt vco_tail sn vt t3 t2 t1 t0 mh en vss
XCT   sn  vss cap_cmim w=45u l=45u                     ; 3 pF: class-C pulses
XMUB  sn  vt  vss vss sg13_lv_nmos w=208u l=0.5u ng=13     ; 16u fingers, as the vbn reference
XMUH  dh  vt  vss vss sg13_lv_nmos w=112u l=0.5u ng=7
XMSH  sn  mh  dh  vss sg13_lv_nmos w=8u l=0.13u ng=2
XMU3  d3  vt  vss vss sg13_lv_nmos w=128u l=0.5u ng=8
XMU2  d2  vt  vss vss sg13_lv_nmos w=64u l=0.5u ng=4
XMU1  d1  vt  vss vss sg13_lv_nmos w=32u l=0.5u ng=2
XMU0  d0  vt  vss vss sg13_lv_nmos w=16u l=0.5u
XMS3  sn  t3  d3  vss sg13_lv_nmos w=8u l=0.13u ng=2
XMS2  sn  t2  d2  vss sg13_lv_nmos w=4u l=0.13u
XMS1  sn  t1  d1  vss sg13_lv_nmos w=2u l=0.13u
XMS0  sn  t0  d0  vss sg13_lv_nmos w=1u l=0.13u
XMF4  sn  en  f3  vss sg13_lv_nmos w=200u l=0.13u ng=40    ; code 15: whole supply for start-up
XMF3  f3  t3  f2  vss sg13_lv_nmos w=200u l=0.13u ng=40
XMF2  f2  t2  f1  vss sg13_lv_nmos w=200u l=0.13u ng=40
XMF1  f1  t1  f0  vss sg13_lv_nmos w=200u l=0.13u ng=40
XMF0  f0  t0  vss vss sg13_lv_nmos w=200u l=0.13u ng=40
.ends vco_tail

* vco_inv -- control inverter
.subckt vco_inv out in vdd vss wn=0.5u wp=1u ng=1
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
Cw  out vss 1f
.ends vco_inv

* vco_cbit -- switched MIM pair: a - MIM - xa - NMOS - xb - MIM - b; off: xa, xb to vdd, gate 0
.subckt vco_cbit a b on off vss wm=5u wsw=10u ng=2 lr=76u
XCa a  xa cap_cmim w={wm} l={wm}
XCb b  xb cap_cmim w={wm} l={wm}
XMs xa on xb vss sg13_lv_nmos w={wsw} l=0.13u ng={ng}
XRa xa off vss rppd w=0.5u l={lr}               ; 40 kohm (bits), 100 kohm (mode switches)
XRb xb off vss rppd w=0.5u l={lr}
Cwa xa vss 1f
Cwb xb vss 1f
.ends vco_cbit

* vco_fbit -- fine bit: NMOS capacitor from one tank end to ctl (0 = capacitor in)
.subckt vco_fbit a ctl vss units=1
XV ctl a ctl vss sg13_lv_nmos w=0.15u l=0.175u rfmode=1 m={units}   ; ~0.95 fF on - off a unit at 6 GHz
.ends vco_fbit
