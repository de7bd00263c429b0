* ref_buf_inj -- reference buffer and edge-to-pulse injector of the Ditmo ILCM.
* ref_in: 250 MHz CMOS reference. ref_clk: buffered reference to the bbpd and a div_tspc_4
* (100 um of wire and their inputs are loaded in the level above).
* On each rising edge of ref_in a pulse of width ~0.4 Tvco (67 ps at 6.0 GHz with mode_hi high,
* 100 ps at 4.0 GHz with mode_hi low) drives one NMOS shorting switch across each tank
* (a1-b1, a2-b2) through the 80 um pulse line. inj_en low holds the switches off.
* (Ditmo architecture, "Block diagram" and "Detector, lock range, trim and tracking", item 1.)
* Pulse: pulse = x AND NOT(x delayed); mode_hi adds a pull-down to the delay stage (shorter pulse).
* Version 0: sizes to be checked against the injector benches (benches/inj_*.sp).
.subckt ref_buf_inj ref_in a1 b1 a2 b2 inj_en mode_hi ref_clk vdd vss

* --- input stage, shared: one small load on the reference source ----------------------------
XMP0 r1 ref_in vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; 2x nmos width for equal rise/fall
XMN0 r1 ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u   ; drives ref_clk stage + x stage (~6 fF)
Cr1 r1 vss 1f                                         ; internal node allowance (architecture, wire loads)

* --- ref_clk output: 30 fF (20 fF wire + 10 fF inputs) in the level above ---------------------
XMP1 ref_clk r1 vdd vdd sg13_lv_pmos w=3.0u l=0.13u  ; ~20 ps edge into 30 fF
XMN1 ref_clk r1 vss vss sg13_lv_nmos w=1.5u l=0.13u  ; 2x ratio: equal edges

* --- pulse path: true copy x of the reference ---------------------------------------------------
XMP2 x r1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u        ; x drives NAND3 input + delay chain
XMN2 x r1 vss vss sg13_lv_nmos w=1.0u l=0.13u
Cx x vss 1f

* --- delayed, inverted copy: xdb = r1 delayed by two stages (= NOT x, late) ------------------
* The pulse ends when xdb falls; the fall of the mode stage sets the width (mode_hi: both pull-downs).
XMP3 d1 r1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u       ; unit stage, matches the x stage's delay
XMN3 d1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Cd1 d1 vss 1f
XMP4 xdb d1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u      ; rise of xdb unused (x already low)
XMN4 xdb d1 vss vss sg13_lv_nmos w=0.3u l=0.5u        ; weak pull-down: 100 ps width with mode_hi low
XMN5 xdb d1 n5  vss sg13_lv_nmos w=0.5u l=0.13u       ; added pull-down with mode_hi high: 67 ps
XMN6 n5 mode_hi vss vss sg13_lv_nmos w=1.0u l=0.13u   ; mode switch, 2x the pull-down it serves
Cxdb xdb vss 1f

* --- NAND3: pb low while x high and xdb still high and inj_en high ----------------------------
XMN12 pb  x      n13 vss sg13_lv_nmos w=2.0u l=0.13u  ; x nearest the output: fast start of pulse
XMN13 n13 xdb    n14 vss sg13_lv_nmos w=2.0u l=0.13u  ; 3 in series: ~3x unit nmos width
XMN14 n14 inj_en vss vss sg13_lv_nmos w=2.0u l=0.13u
XMP12 pb  x      vdd vdd sg13_lv_pmos w=2.0u l=0.13u  ; parallel pull-up: pb rise ends the pulse,
XMP13 pb  xdb    vdd vdd sg13_lv_pmos w=2.0u l=0.13u  ; sized so pb rises as fast as it falls
XMP14 pb  inj_en vdd vdd sg13_lv_pmos w=2.0u l=0.13u
Cpb pb vss 1f

* --- pulse driver: three tapered inverters (x3.5 a stage) into the switch gates + line -------
XMP15 q1 pb vdd vdd sg13_lv_pmos w=3.0u l=0.13u
XMN15 q1 pb vss vss sg13_lv_nmos w=1.5u l=0.13u
Cq1 q1 vss 1f
XMP16 q2 q1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
XMN16 q2 q1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
Cq2 q2 vss 1f
XMP17 pulse q2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
XMN17 pulse q2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
Cpl pulse vss 16f                                     ; 80 um pulse line x 0.2 fF/um (architecture, wire loads)

* --- shorting switches, one across each tank ------------------------------------------------------
XS1 a1 pulse b1 vss sg13_lv_nmos w=40u l=0.13u ng=8   ; W sets fL (injector bench)
XS2 a2 pulse b2 vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends ref_buf_inj
