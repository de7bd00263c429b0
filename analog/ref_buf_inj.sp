* ref_buf_inj -- reference buffer and differential charge-pulse injector
.subckt ref_buf_inj ref_in a1 b1 a2 b2 inj_en skip mode_hi ref_clk vdd vss

* input buffer
XMP0 r1 ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u
XMN0 r1 ref_in vss vss sg13_lv_nmos w=2u l=0.13u
Cr1  r1 vss 1f                                       ; wire allowance

* ref_clk out, 30 fF
XMP1 ref_clk r1 vdd vdd sg13_lv_pmos w=6u l=0.13u
XMN1 ref_clk r1 vss vss sg13_lv_nmos w=3u l=0.13u

* mode levels
XIm1 mlo mode_hi vdd vss inj_inv wn=0.3u wp=0.6u
XIm2 mhi mlo vdd vss inj_inv wn=0.3u wp=0.6u

* enable and skip, taken while the reference is low (r1 high): they change only
* between pulses, so no pulse is late or cut
XIr  rr r1 vdd vss inj_inv wn=0.3u wp=0.6u
XLe  inj_en le leb r1 rr vdd vss inj_latch                ; le: inj_en of the next edge
XLs  skip sl slb r1 rr vdd vss inj_latch                  ; sl: skip of the next edge
XLm  sl sm smb rr r1 vdd vss inj_latch                    ; sm, sq: sl one reference cycle later
XLq  sm sq sqb r1 rr vdd vss inj_latch

* enb = not(le and (not sl or sq)): the first edge after a skip request is dropped
XMEp1 enb le  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMEp2 enb slb ne  vdd sg13_lv_pmos w=0.6u l=0.13u
XMEp3 ne  sq  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMEn1 enb le  nf  vss sg13_lv_nmos w=0.6u l=0.13u
XMEn2 nf  slb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMEn3 nf  sq  vss vss sg13_lv_nmos w=0.6u l=0.13u
Cne  ne vss 1f
Cnf  nf vss 1f
Cenb enb vss 1f

* u = ref and inj_en
XMP2 nu  enb vdd vdd sg13_lv_pmos w=6u l=0.13u
XMP3 u   r1  nu  vdd sg13_lv_pmos w=6u l=0.13u
XMN2 u   r1  vss vss sg13_lv_nmos w=1.5u l=0.13u
XMN3 u   enb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; inj_en low: u held low, no pulse
Cu   u vss 1f

* start path: the end path without its MIM, so the width is the MIM's R C
XMP6 s1  u   vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN6 s1  u   vss vss sg13_lv_nmos w=2u l=0.13u
Cs1  s1 vss 1f
XRs  s1  cs  vss rppd w=0.5u l=5.4u
Ccs  cs vss 1f
XS2 s2 cs vdd vss inj_inv wn=4u wp=8u
XS3 s3 s2 vdd vss inj_inv wn=4u wp=8u

* end path: inverter, rppd into MIM, threshold inverter
XMP4 v   u   vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN4 v   u   vss vss sg13_lv_nmos w=2u l=0.13u          ; the falling edge is timed
Cv   v vss 1f
XRd  v   c   vss rppd w=0.5u l=5.4u                     ; R 3 kohm: width spreads as R C, not as gate delay
XCd  c   vss cap_cmim w=1.8u l=1.8u                     ; 5 fF: high mode
XCl  c   cl  cap_cmim w=1.5u l=1.5u                     ; +3.4 fF in the low mode
XMl  cl  mhi vdd vdd sg13_lv_pmos w=2u l=0.13u          ; low mode: to vdd
XMh  cl  mhi c   vss sg13_lv_nmos w=0.3u l=0.13u        ; high mode: cl on c, XCl shorted, a DC path
XMhp cl  mlo c   vdd sg13_lv_pmos w=0.3u l=0.13u
Ccl  cl vss 1f
XT1 w   c   vdd vss inj_inv wn=4u wp=8u

* complementary edges, 80 um lines to the drivers at the switches
XSa s3 xb x   vdd vss inj_split sp=0.6 sn=1.15        ; scaled to the loads: xb 50 fF, x 105 fF
XSb w  er ef  vdd vss inj_split sp=1.1 sn=0.9         ; er 100 fF, ef 81 fF
Clx  x  vss 16f                                         ; 80 um x 0.2 fF/um
Clxb xb vss 16f
Cler er vss 16f
Clef ef vss 16f

* gate drivers: on from x rising (start path) to er rising (end path), steered by mode
XDp1 x  er  vss  gpa1 vdd vss inj_src                   ; source a1, both modes
XDn1 xb ef  vdd  gnb1 vdd vss inj_snk                   ; sink b1, both modes
XDp2 x  er  mlo  gpb2 vdd vss inj_src                   ; source b2, high mode
XDn2 xb ef  mhi  gna2 vdd vss inj_snk                   ; sink a2, high mode
XDp3 x  er  mhi  gpa2 vdd vss inj_src                   ; source a2, low mode
XDn3 xb ef  mlo  gnb2 vdd vss inj_snk                   ; sink b2, low mode

* sinks and sources: one of each on every tank node
XNb1 b1 gnb1 vss vss sg13_lv_nmos w=0.91u l=0.13u        ; spread 0.105 rad at ss 125 C, high mode
XPa1 a1 gpa1 vdd vdd sg13_lv_pmos w=2.9u l=0.13u         ; 3.2x the sink: ~0.25 V across it at lock
XNa1 a1 vss  vss vss sg13_lv_nmos w=0.91u l=0.13u        ; never used: load match
XPb1 b1 vdd  vdd vdd sg13_lv_pmos w=2.9u l=0.13u        ; never used: load match
XNa2 a2 gna2 vss vss sg13_lv_nmos w=0.91u l=0.13u
XPb2 b2 gpb2 vdd vdd sg13_lv_pmos w=2.9u l=0.13u
XNb2 b2 gnb2 vss vss sg13_lv_nmos w=0.91u l=0.13u
XPa2 a2 gpa2 vdd vdd sg13_lv_pmos w=2.9u l=0.13u
.ends ref_buf_inj

* inj_inv -- static inverter
.subckt inj_inv out in vdd vss wn=0.5u wp=1u
XMP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u
Cw  out vss 1f                                       ; wire allowance
.ends inj_inv

* inj_latch -- static latch, transparent while ck is high (ckb low)
.subckt inj_latch d q qb ck ckb vdd vss
XMP1 p1 d   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP2 qb ckb p1  vdd sg13_lv_pmos w=0.6u l=0.13u
XMN2 qb ck  n1  vss sg13_lv_nmos w=0.3u l=0.13u
XMN1 n1 d   vss vss sg13_lv_nmos w=0.3u l=0.13u
XIq  q  qb vdd vss inj_inv wn=0.3u wp=0.6u
XMP3 p2 q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; feedback: holds qb while ck is low
XMP4 qb ck  p2  vdd sg13_lv_pmos w=0.3u l=0.13u
XMN4 qb ckb n2  vss sg13_lv_nmos w=0.3u l=0.13u
XMN3 n2 q   vss vss sg13_lv_nmos w=0.3u l=0.13u
Cp1 p1 vss 1f
Cn1 n1 vss 1f
Cp2 p2 vss 1f
Cn2 n2 vss 1f
Cqb qb vss 1f
.ends inj_latch

* inj_split -- one edge into true and complement, aligned: inverter pair against gate and inverter
* sp, sn scale the p and n paths to their loads
.subckt inj_split in p n vdd vss sp=1 sn=1
XIb m  in vdd vss inj_inv wn={sp*4u} wp={sp*8u}
XIc p  m  vdd vss inj_inv wn={sp*14u} wp={sp*28u}
XTn k  vdd in vss sg13_lv_nmos w={sn*3u} l=0.13u         ; always-on gate in place of an inverter
XTp k  vss in vdd sg13_lv_pmos w={sn*6u} l=0.13u
XId n  k  vdd vss inj_inv wn={sn*14u} wp={sn*28u}
XIk1 n p vdd vss inj_inv wn=1u wp=2u                   ; cross-coupled: pulls the crossings together
XIk2 p n vdd vss inj_inv wn=1u wp=2u
Ck k vss 1f
.ends inj_split

* inj_src -- PMOS gate driver: low from x rising to er rising, held high while offb is high
.subckt inj_src x er offb out vdd vss
XMG1 e  er   vss vss sg13_lv_nmos w=10u l=0.13u          ; e falls with er: one device, fast
XMG2 e  offb vss vss sg13_lv_nmos w=1u l=0.13u
XMG3 ne offb vdd vdd sg13_lv_pmos w=6u l=0.13u
XMG4 e  er   ne  vdd sg13_lv_pmos w=6u l=0.13u
XMN1 out x  n1  vss sg13_lv_nmos w=14u l=0.13u ng=2         ; x next to the output: the start
XMN2 n1  e  vss vss sg13_lv_nmos w=14u l=0.13u ng=2
XMPx out x  vdd vdd sg13_lv_pmos w=2u l=0.13u
XMPe out e  vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4           ; the end
Cne ne vss 1f
Ce  e  vss 1f
Cn1 n1 vss 1f
Co  out vss 1f
.ends inj_src

* inj_snk -- NMOS gate driver: high from xb falling to ef falling, held low while on is low
.subckt inj_snk xb ef on out vdd vss
XMG1 e  ef  vdd vdd sg13_lv_pmos w=8u l=0.13u           ; e rises as ef falls: one device, fast
XMG2 e  on  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG3 e  ef  ng  vss sg13_lv_nmos w=5u l=0.13u
XMG4 ng on  vss vss sg13_lv_nmos w=5u l=0.13u
XMP1 np  e  vdd vdd sg13_lv_pmos w=7u l=0.13u
XMP2 out xb np  vdd sg13_lv_pmos w=7u l=0.13u           ; xb next to the output: the start
XMNx out xb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNe out e  vss vss sg13_lv_nmos w=3.5u l=0.13u           ; the end
Cng ng vss 1f
Ce  e  vss 1f
Cnp np vss 1f
Co  out vss 1f
.ends inj_snk
