* ref_buf_inj -- reference buffer and edge-to-pulse injector of the Ditmo ILCM.
* ref_in: 250 MHz CMOS reference. ref_clk: buffered reference to the bbpd and a div_tspc_4 (their
* 100 um of wire and inputs, 30 fF, are loaded in the level above).
* On each rising edge of ref_in a pulse of width ~0.4 Tvco (67 ps at 6.0 GHz with mode_hi high,
* 100 ps at 4.0 GHz with mode_hi low) closes one NMOS shorting switch across each tank (a1-b1,
* a2-b2) through the 80 um pulse line. inj_en low holds the switches off.
* (Ditmo architecture, "Block diagram"; "Detector, lock range, trim and tracking", item 1.)
* Figures at tt: benches/inj_pulse.sp (width, edges, power), benches/inj_cap.sp (load on the tank),
* benches/inj.py (phase response and lock range on the VCO).
*
* Pulse: pb = NAND2(x, xdb), x = ref AND inj_en, xdb = ref inverted and delayed; the pulse ends
* when xdb falls. mode_hi adds a pull-down to stage d2 of the xdb path: shorter pulse in the high
* mode. The pulse exists only on pb and on the gates; every earlier node carries single edges
* (a chain of three fanout-3.5 inverters after a small NAND lost every pulse < 100 ps:
* doc/failures, "inj: the 67 ps pulse vanished in the driver chain").
* PMOS 2x NMOS width throughout (ID/W 173 against 352 uA/um at |VGS| = 1.2 V, L = 0.13 um:
* gmid_pmos.csv, gmid_nmos.csv), so rise and fall match. L = 0.13 um (speed) everywhere.
*
* Switch: the tank common mode sits at 0.7-0.8 V (vco_core: vcm = vdd - dVp - Vsg; 0.80 V in inj.py),
* where an NMOS with its gate at vdd has VGS ~0.4-0.5 V, at its threshold (body effect included):
* a 200 um switch wired straight across moved the phase by only 0.06 rad (doc/failures, "inj: NMOS
* shorting switch wired straight across the tank barely conducts"). So each switch is AC-coupled to
* its tank by two 6 pF MIM capacitors, its source/drain held at vb = 0.25 V through 20 kohm: the gate
* sees ~0.95 V of drive at every tank phase; with the gate at 0 the terminals' lowest point,
* vb - 0.25 V at the VCO's 0.4-0.5 V peak differential swing, keeps the switch off.
* Strength: a resistive short of G for a window w (rad of the VCO) moves the phase by at most
* G sin(w) / (2 w0 C) (linear estimate); 0.5 rad in 0.4 Tvco needs a short of ~0.6 sqrt((L-M)/C)
* = 9 ohm on this tank (L - M = 0.39 nH, C = 1.8 pF: 14.7 ohm). The short here is 5.5 ohm of switch
* (200 um at 1.1 kohm um, VGS 0.95 V) + 2 x 4.5 ohm of MIM at 6 GHz = 14.5 ohm. Measured at tt
* (inj.py): g from -0.36 to -0.05 rad, fL = 6.3 MHz one-sided at 6.0 GHz (6.5 MHz at 4.0 GHz),
* UNMET against 20 to 30 MHz: a stronger short needs more gate charge than the 1.2 mW budget
* drives (doc/failures, "inj: one-sided lock range 6.3 MHz at 6.0 GHz, against 20 to 30 MHz").
.subckt ref_buf_inj ref_in a1 b1 a2 b2 inj_en mode_hi ref_clk vdd vss

* --- input stage, shared: one small load on the reference source ----------------------------
XMP0 r1 ref_in vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; PMOS 2x NMOS: equal edges (see header)
XMN0 r1 ref_in vss vss sg13_lv_nmos w=1.0u l=0.13u   ; drives ref_clk, x0 and d1 (~20 fF):
Cr1 r1 vss 1f                                         ; delay_inv.csv x2 into 20 fF: 52 ps
*                                  (the 1f lines: internal node allowance, architecture wire loads)

* --- ref_clk output into 30 fF (20 fF wire + 10 fF inputs, level above) ----------------------
XMP1 ref_clk r1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u  ; x4 into 20-50 fF: 35-58 ps (delay_inv.csv)
XMN1 ref_clk r1 vss vss sg13_lv_nmos w=2.0u l=0.13u

* --- x path: x0 = NOR(r1, enb) = ref AND inj_en, then two stages up to the NAND input ---------
XMP2 nx  enb vdd vdd sg13_lv_pmos w=6.0u l=0.13u      ; two PMOS in series, 2x: x0 rises like a
*                                                       3 um PMOS into x1's 15 um (fanout 3)
XMP3 x0  r1  nx  vdd sg13_lv_pmos w=6.0u l=0.13u      ; r1 next to the output: fast rise of x0
XMN2 x0  r1  vss vss sg13_lv_nmos w=1.5u l=0.13u      ; x0 falls at the ref's fall (no timing)
XMN3 x0  enb vss vss sg13_lv_nmos w=1.5u l=0.13u      ; inj_en low: x0 held low, no pulse
Cx0 x0 vss 1f
XMP4 enb inj_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static enable: minimum size
XMN4 enb inj_en vss vss sg13_lv_nmos w=0.15u l=0.13u
Cenb enb vss 1f
XMP5 x1 x0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2    ; fanout ~3 a stage toward the NAND's x
XMN5 x1 x0 vss vss sg13_lv_nmos w=5u l=0.13u          ; input (104 um, ~170 fF): ~30 ps a stage
Cx1 x1 vss 1f                                         ; (delay_inv.csv, fanout 2.5-3)
XMP6 x x1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4     ; 48 um (~77 fF) into ~210 fF: fanout 2.7
XMN6 x x1 vss vss sg13_lv_nmos w=16u l=0.13u ng=2
Cx x vss 1f

* --- xdb path: r1 delayed by four stages (= NOT ref, late); its fall ends the pulse ------------
XMP7 d1 r1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u       ; with d2, sets the width (pulse bench):
XMN7 d1 r1 vss vss sg13_lv_nmos w=0.7u l=0.13u        ; 1.2/0.6 gave 80 ps, 1.4/0.7 67 ps
Cd1 d1 vss 1f
XMP8 d2 d1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u       ; rise of d2: ref already low, no timing
XMN8 d2 d1 vss vss sg13_lv_nmos w=1.1u l=0.13u        ; pull-down alone: 99 ps pulse, mode_hi low
XMN9 d2 d1 n9  vss sg13_lv_nmos w=0.45u l=0.13u       ; added pull-down, mode_hi high: 67 ps pulse
XMN10 n9 mode_hi vss vss sg13_lv_nmos w=2.0u l=0.13u  ; mode gate, 2x the device it enables
Cd2 d2 vss 1f
XMP11 d3 d2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2   ; fanout ~3 toward the NAND's xdb input
XMN11 d3 d2 vss vss sg13_lv_nmos w=7u l=0.13u         ; (180 um, ~290 fF)
Cd3 d3 vss 1f
XMP12 xdb d3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8  ; 72 um (~115 fF) into ~350 fF: fanout 3
XMN12 xdb d3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4  ; its fall (NMOS) ends the pulse
Cxdb xdb vss 1f

* --- pulse former: pb = NAND2(x, xdb), one inverter from the switch gates --------------------
* Both stages at fanout ~1.5-2, so pb and the gates swing fully within a 67 ps pulse (tau ~17 ps);
* below ~55 ps of x-to-xdb window the pulse collapses (pulse bench: 52 ps out at a 49 ps window).
XMN13 pb x   n13 vss sg13_lv_nmos w=100u l=0.13u ng=20 ; x next to the output: the start edge.
XMN14 n13 xdb vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ; 2 in series, 2x the final NMOS: 30 ohm
*                                                         into ~0.55 pF (~17 ps)
XMP13 pb x   vdd vdd sg13_lv_pmos w=4u l=0.13u        ; keeper: holds pb high while inj_en is low
*                                                       (x never falls while xdb is high)
XMP14 pb xdb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 ; ends the pulse: 35 ohm (2.8 kohm um, the
*                                                       final 32 um PMOS's measured edge) into 0.55 pF
Cpb pb vss 1f
XMP15 pulse pb vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32 ; 17.5 ohm into ~0.87 pF (switch gates
XMN15 pulse pb vss vss sg13_lv_nmos w=80u l=0.13u ng=16  ; 0.64 pF, line, drains): 20-80 % edges
*                                                          24/21 ps (pulse bench)
Cpl pulse vss 16f                                     ; 80 um pulse line x 0.2 fF/um (architecture, wire loads)

* --- shorting switches, AC-coupled to the tanks -------------------------------------------------
XS1  xa1 pulse xb1 vss sg13_lv_nmos w=200u l=0.13u ng=40 ; 5.5 ohm on (header); the most the
*                                   1.2 mW budget drives at ~20 ps edges (gate 0.32 pF a switch)
XCa1 a1 xa1 cap_cmim w=63u l=63u                     ; 6 pF (1.5 fF/um2, kit notes): 4.5 ohm at
XCb1 b1 xb1 cap_cmim w=63u l=63u                     ; 6 GHz, the same order as the switch
XRa1 xa1 vb vss rppd w=0.5u l=38u                    ; 20 kohm: 40 kohm across the tank, < 0.5 %
XRb1 xb1 vb vss rppd w=0.5u l=38u                    ; of its Rp; R x 6 pF = 120 ns >> 4 ns
XS2  xa2 pulse xb2 vss sg13_lv_nmos w=200u l=0.13u ng=40
XCa2 a2 xa2 cap_cmim w=63u l=63u
XCb2 b2 xb2 cap_cmim w=63u l=63u
XRa2 xa2 vb vss rppd w=0.5u l=38u
XRb2 xb2 vb vss rppd w=0.5u l=38u

* --- vb = 0.25 V: divider from vdd (rppd 260 ohm/sq, kit notes) --------------------------------
XRv1 vdd vb vss rppd w=0.5u l=292u                   ; 152 kohm } 0.25 V = 1.2 V x 40/(152+40),
XRv2 vb vss vss rppd w=0.5u l=77u                    ; 40 kohm  } 6.3 uA static
XCv vb vss cap_cmim w=20u l=20u                      ; 0.6 pF: holds vb against pulse kick-back
.ends ref_buf_inj
