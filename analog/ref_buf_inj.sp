* ref_buf_inj -- reference buffer and edge-to-pulse injector of the Ditmo ILCM.
* ref_in: 250 MHz CMOS reference. ref_clk: buffered reference to the bbpd and a div_tspc_4 (their
* 100 um of wire and inputs, 30 fF, are loaded in the level above).
* On each rising edge of ref_in a pulse of width ~0.4 Tvco (67 ps at 6.0 GHz with mode_hi high,
* 100 ps at 4.0 GHz with mode_hi low) closes one NMOS shorting switch across each tank (a1-b1,
* a2-b2) through the 80 um pulse line. inj_en low holds the switches off.
* (Ditmo architecture, "Block diagram"; "Detector, lock range, trim and tracking", item 1.)
*
* Pulse: pb = NAND2(x, xdb), x = ref AND inj_en, xdb = ref inverted and delayed; the pulse ends
* when xdb falls, and mode_hi adds a pull-down to a stage of the xdb path, so the pulse is shorter
* in the high mode. PMOS 2x NMOS width throughout (ID/W 173 against 352 uA/um at |VGS| = 1.2 V,
* L = 0.13 um: gmid_pmos.csv, gmid_nmos.csv), so rise and fall match.
*
* Switch: the tank common mode sits near 0.7 V (vco_core: vcm = vdd - dVp - Vsg), where an NMOS
* with its gate at vdd has VGS ~0.5 V, at threshold (body effect included): it only conducts near
* the swing's peaks and needs ~10x the width. So each switch is AC-coupled to its tank by two MIM
* capacitors and its source/drain sit at vb = 0.35 V (bias resistors): the gate sees ~0.85 V of
* drive at every tank phase, and with the gate at 0 the terminals' lowest point (vb - 0.5 V at
* 1 V peak differential swing) keeps VGS <= 0.15 V, below threshold: the switch stays off.
.subckt ref_buf_inj ref_in a1 b1 a2 b2 inj_en mode_hi ref_clk vdd vss

* --- input stage, shared: one small load on the reference source ----------------------------
XMP0 r1 ref_in vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; PMOS 2x NMOS: equal edges (see header)
XMN0 r1 ref_in vss vss sg13_lv_nmos w=1.0u l=0.13u   ; drives ref_clk, x and d1 stages (~14 fF):
Cr1 r1 vss 1f                                         ; delay_inv.csv x2 into 10-20 fF: 34-50 ps
*                                                       (internal node allowance, architecture wire loads)

* --- ref_clk output into 30 fF (20 fF wire + 10 fF inputs, level above) ----------------------
XMP1 ref_clk r1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u  ; x4 into 20-50 fF: 35-58 ps (delay_inv.csv)
XMN1 ref_clk r1 vss vss sg13_lv_nmos w=2.0u l=0.13u

* --- x path: x0 = NOR(r1, enb) = ref AND inj_en, then two stages up to the NAND input ---------
XMP2 nx  enb vdd vdd sg13_lv_pmos w=6.0u l=0.13u      ; two PMOS in series: 2x a unit's 3 um
XMP3 x0  r1  nx  vdd sg13_lv_pmos w=6.0u l=0.13u      ; r1 next to the output: fast rise of x0
XMN2 x0  r1  vss vss sg13_lv_nmos w=1.5u l=0.13u      ; x0 falls at the ref's fall (no timing)
XMN3 x0  enb vss vss sg13_lv_nmos w=1.5u l=0.13u      ; inj_en low: x0 held low, no pulse
Cx0 x0 vss 1f
XMP4 enb inj_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static enable: minimum size
XMN4 enb inj_en vss vss sg13_lv_nmos w=0.15u l=0.13u
Cenb enb vss 1f
XMP5 x1 x0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2    ; fanout ~3 a stage toward the NAND's
XMN5 x1 x0 vss vss sg13_lv_nmos w=5u l=0.13u          ; 160 fF input (delay_inv.csv: ~30 ps at
Cx1 x1 vss 1f                                         ; fanout 2.5-3, x4 into 10-20 fF)
XMP6 x x1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
XMN6 x x1 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
Cx x vss 1f

* --- xdb path: r1 delayed by four stages (= NOT ref, late); its fall ends the pulse ------------
XMP7 d1 r1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u       ; delay_inv.csv x2 into ~5 fF: 27 ps
XMN7 d1 r1 vss vss sg13_lv_nmos w=0.4u l=0.13u
Cd1 d1 vss 1f
XMP8 d2 d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u       ; rise of d2: ref already low, no timing
XMN8 d2 d1 vss vss sg13_lv_nmos w=1.0u l=0.13u        ; pull-down alone: 100 ps pulse, mode_hi low
XMN9 d2 d1 n9  vss sg13_lv_nmos w=0.6u l=0.13u        ; added pull-down, mode_hi high: 67 ps pulse
XMN10 n9 mode_hi vss vss sg13_lv_nmos w=2.0u l=0.13u  ; mode gate, 2x the device it enables
Cd2 d2 vss 1f
XMP11 d3 d2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; as x1
XMN11 d3 d2 vss vss sg13_lv_nmos w=5u l=0.13u
Cd3 d3 vss 1f
XMP12 xdb d3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4  ; as x
XMN12 xdb d3 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
Cxdb xdb vss 1f

* --- pulse former: pb = NAND2(x, xdb), one inverter from the switch gates --------------------
* The pulse exists only on pb and on the gates: every stage before carries single edges, so a
* 67 ps pulse passes two stages, each at fanout ~2 (a longer chain of fanout 3.5 ate pulses
* < 100 ps whole: docs/failures, "pulse eaten by the driver chain").
XMN13 pb x   n13 vss sg13_lv_nmos w=70u l=0.13u ng=14 ; x next to the output: the start edge;
XMN14 n13 xdb vss vss sg13_lv_nmos w=70u l=0.13u ng=14 ; two in series: 2x the final's NMOS
XMP13 pb x   vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 ; xdb's PMOS ends the pulse: 50 um into
XMP14 pb xdb vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 ; ~0.38 pF, tau ~20 ps (2.8 kohm um)
Cpb pb vss 1f
XMP15 pulse pb vdd vdd sg13_lv_pmos w=100u l=0.13u ng=20 ; fanout ~1.9 into ~0.47 pF of switch
XMN15 pulse pb vss vss sg13_lv_nmos w=50u l=0.13u ng=10  ; gates, line and drains
Cpl pulse vss 16f                                     ; 80 um pulse line x 0.2 fF/um (architecture, wire loads)

* --- shorting switches, AC-coupled to the tanks -------------------------------------------------
XS1  xa1 pulse xb1 vss sg13_lv_nmos w=100u l=0.13u ng=20 ; W sets fL (injector bench, PRC)
XCa1 a1 xa1 cap_cmim w=45u l=45u                     ; 3 pF: 8.8 ohm at 6 GHz, << switch's ~30 ohm
XCb1 b1 xb1 cap_cmim w=45u l=45u
XRa1 xa1 vb vss rppd w=0.5u l=38u                    ; 20 kohm: loads the tank < 1 % of Rp;
XRb1 xb1 vb vss rppd w=0.5u l=38u                    ; R x 3 pF = 60 ns >> 4 ns reference period
XS2  xa2 pulse xb2 vss sg13_lv_nmos w=100u l=0.13u ng=20
XCa2 a2 xa2 cap_cmim w=45u l=45u
XCb2 b2 xb2 cap_cmim w=45u l=45u
XRa2 xa2 vb vss rppd w=0.5u l=38u
XRb2 xb2 vb vss rppd w=0.5u l=38u

* --- vb = 0.35 V: divider from vdd ---------------------------------------------------------------
XRv1 vdd vb vss rppd w=0.5u l=185u                   ; 96 kohm } 0.35 V = 1.2 V x 40/(96+40),
XRv2 vb vss vss rppd w=0.5u l=77u                    ; 40 kohm } 8.8 uA static
XCv vb vss cap_cmim w=20u l=20u                      ; 0.6 pF: holds vb against pulse kick-back
.ends ref_buf_inj
