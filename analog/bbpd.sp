* bbpd -- sampling bang-bang detector with a segmented DTC on the reference edge

* ---------------------------------------------------------------------------------------------
* sub-cells (bbpd_ prefix: cells.spice holds every block's subcircuits in one namespace)

* inverter with its 1 fF output wire allowance
.subckt bbpd_inv a y vdd vss wn=0.3u wp=0.6u
XP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN y a vss vss sg13_lv_nmos w={wn} l=0.13u
Cw y vss 1f                          ; wire allowance
.ends bbpd_inv

* NOR2 of the set-reset latch
.subckt bbpd_nor2 a b y vdd vss
XP1 m a vdd vdd sg13_lv_pmos w=0.8u l=0.13u     ; 2 in series: 0.8 um each ~ one 0.4 um pull-up; the latch holds a static level
XP2 y b m vdd sg13_lv_pmos w=0.8u l=0.13u
Cwm m vss 1f                         ; wire allowance
XN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u     ; set/reset pull-down: one 0.3 um device, ~30 ps into 3 fF (delay_inv.csv, scale 0.6)
XN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
Cw y vss 1f                          ; wire allowance
.ends bbpd_nor2

* StrongARM sense amplifier + set-reset latch. clk high evaluates; q = 1 when inp > inn at the
* rising clk edge, held through the precharge phase by the latch.
.subckt bbpd_sa clk inp inn q qb vdd vss
XM0 tail clk vss vss sg13_lv_nmos w=2u l=0.13u    ; tail: 2x one input device, so the pair, not the tail, sets the current
XM1 x inp tail vss sg13_lv_nmos w=1u l=0.13u      ; input pair: full-swing inputs; 1 um keeps the kick on d/d_b small (~1.7 fF, gmid_nmos.csv)
XM2 y inn tail vss sg13_lv_nmos w=1u l=0.13u
XM3 outn outp x vss sg13_lv_nmos w=0.6u l=0.13u   ; regenerative NMOS
XM4 outp outn y vss sg13_lv_nmos w=0.6u l=0.13u
XM5 outn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; regenerative PMOS: completes the latch to the rails
XM6 outp outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM7 outn clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u  ; precharge: resets the 4 nodes well within the 2 ns low phase
XM8 outp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM9 x clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; precharge of the pair drains: no memory between cycles
XM10 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM11 x vdd y vss sg13_lv_nmos w=0.3u l=0.13u      ; always-on bridge (sense-amp flop, Nikolic): the low output keeps a path to ground when its input turns off mid-evaluation; +-1 ps resolves in ~255 ps at tt
Cw1 outp vss 1f                      ; wire allowance
Cw2 outn vss 1f                      ; wire allowance
Cw3 x vss 1f                         ; wire allowance
Cw4 y vss 1f                         ; wire allowance
Cw5 tail vss 1f                      ; wire allowance
* isolation inverters: equal, state-independent loads on outn and outp, so the latch adds no
* Miller hysteresis to the decision
Xbn outn onb vdd vss bbpd_inv wn=0.3u wp=0.6u
Xbp outp opb vdd vss bbpd_inv wn=0.3u wp=0.6u
* outn falls when inp > inn: onb rises and resets qb, so q = 1
Xr onb q qb vdd vss bbpd_nor2
Xs opb qb q vdd vss bbpd_nor2
.ends bbpd_sa

* static master-slave flop, falling-edge: master transparent while ckp (= ref_clk) is high, slave
* while it is low. qn = not d, driven by a 1/2 um inverter into the 150 um line to the logic.
.subckt bbpd_dffn d ckp ckn qn vdd vss
XT1n d ckp m1 vss sg13_lv_nmos w=0.3u l=0.13u     ; master input gate
XT1p d ckn m1 vdd sg13_lv_pmos w=0.3u l=0.13u
Xm1 m1 m2 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xm2 m2 m3 vdd vss bbpd_inv wn=0.15u wp=0.15u      ; keeper: minimum, overridden by the input gate
XT2n m3 ckn m1 vss sg13_lv_nmos w=0.15u l=0.13u   ; keeper gate, open while the master is transparent
XT2p m3 ckp m1 vdd sg13_lv_pmos w=0.15u l=0.13u
XT3n m2 ckn s1 vss sg13_lv_nmos w=0.3u l=0.13u    ; slave input gate
XT3p m2 ckp s1 vdd sg13_lv_pmos w=0.3u l=0.13u
Xs1 s1 s2 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xs2 s2 s3 vdd vss bbpd_inv wn=0.15u wp=0.15u      ; keeper
XT4n s3 ckp s1 vss sg13_lv_nmos w=0.15u l=0.13u
XT4p s3 ckn s1 vdd sg13_lv_pmos w=0.15u l=0.13u
Cw1 m1 vss 1f                        ; wire allowance
Cw2 s1 vss 1f                        ; wire allowance
Xo s2 qn vdd vss bbpd_inv wn=1u wp=2u             ; drives 30 fF (150 um to the logic) in ~50 ps (delay_inv.csv, scale 2 into 20-50 fF)
.ends bbpd_dffn

* ---------------------------------------------------------------------------------------------
.subckt bbpd ref_clk div_clk dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0 mode_hi bb_late win_early win_late vdd vss

* --- reference input buffer: a 0.3/0.6 um input loads the 100 um line with ~1.3 fF
* (gmid_nmos.csv / gmid_pmos.csv, L = 0.13 um: Cgg ~1.3 to 1.9 fF/um x 0.9 um of gate)
Xi1 ref_clk r1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xi2 r1 r2 vdd vss bbpd_inv wn=0.3u wp=0.6u        ; like the coarse drivers: stage 1 sees a typical edge
* retime clocks, off the DTC path so the flops do not load it
Xk1 r1 rckp vdd vss bbpd_inv wn=0.5u wp=1u        ; 3 flops x 4 gates ~ 5 fF: 37 ps (delay_inv.csv, scale 1, 5 fF)
Xk2 rckp rckn vdd vss bbpd_inv wn=0.5u wp=1u        ; same load (the other gate of each pass pair): same size

* --- code drivers: varactor source/drain = not(bit): bit 1 puts the channel at vss (varactor on).
* Static nets, but each switching edge kicks its varactors' channel charge into them; the driver
* width is in proportion to the varactor count it holds (equal width per unit on every bit), so the
* kick, and the weight it adds, is the same fraction on every bit and the weights stay binary.
Xc0 dtc_c0 cb0 vdd vss bbpd_inv wn=0.15u wp=0.15u   ; 2 units (one a node)
Xc1 dtc_c1 cb1 vdd vss bbpd_inv wn=0.3u wp=0.3u
Xc2 dtc_c2 cb2 vdd vss bbpd_inv wn=0.6u wp=0.6u
Xc3 dtc_c3 cb3 vdd vss bbpd_inv wn=1.2u wp=1.2u
Xc4 dtc_c4 cb4 vdd vss bbpd_inv wn=2.4u wp=2.4u
Xf0 dtc_f0 fb0 vdd vss bbpd_inv wn=0.15u wp=0.15u   ; 1 unit
Xf1 dtc_f1 fb1 vdd vss bbpd_inv wn=0.3u wp=0.3u
Xf2 dtc_f2 fb2 vdd vss bbpd_inv wn=0.6u wp=0.6u
Xf3 dtc_f3 fb3 vdd vss bbpd_inv wn=1.2u wp=1.2u
Xf4 dtc_f4 fb4 vdd vss bbpd_inv wn=2.4u wp=2.4u
Xf5 dtc_f5 fb5 vdd vss bbpd_inv wn=4.8u wp=4.8u

* --- coarse DTC: 2 identical stages (inverter pairs, 0.3/0.6 um: 35 ps a stage at tt with 1 fF,
* run build/runs/bbpd/char). The middle node n_k falls on the reference's rising edge; there an
* NMOS varactor (gate on n_k, source/drain on cb_j) is on (inverted channel), and is switched off
* by source/drain at vdd. Unit W/L = 0.15/0.55 um: a long channel, so the off state keeps little of
* the load and code 0 adds little delay (run build/runs/bbpd/var: at L = 0.13 um the off state keeps
* ~70 % of the on delay, at L = 1 um ~20 %; 0.15/0.5 um on a 0.3/0.6 node adds 6.0 ps tt, 4.6 ff,
* 8.3 ss). Half of every bit on each node, so each code loads both nodes alike and the delay rises
* with the code by construction. LSB ~10 ps at ff so that 31 steps + the fine range >= 300 ps at ff,
* and 1.5 x the largest step stays under 63 fine LSBs of <= 0.6 ps at ss.
* Measured (benches/dtc.py): largest coarse step 10.4 ps ff, 13.4 tt, 18.5 ss; range 326 ps ff.
Xa1 r2 n1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xb1 n1 s1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xa2 s1 n2 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xb2 n2 s4 vdd vss bbpd_inv wn=0.3u wp=0.6u
* varactors: m = 2^bit identical units, so the weights are binary by construction
XV10 cb0 n1 cb0 vss sg13_lv_nmos w=0.15u l=0.55u m=1
XV11 cb1 n1 cb1 vss sg13_lv_nmos w=0.15u l=0.55u m=2
XV12 cb2 n1 cb2 vss sg13_lv_nmos w=0.15u l=0.55u m=4
XV13 cb3 n1 cb3 vss sg13_lv_nmos w=0.15u l=0.55u m=8
XV14 cb4 n1 cb4 vss sg13_lv_nmos w=0.15u l=0.55u m=16
XV20 cb0 n2 cb0 vss sg13_lv_nmos w=0.15u l=0.55u m=1
XV21 cb1 n2 cb1 vss sg13_lv_nmos w=0.15u l=0.55u m=2
XV22 cb2 n2 cb2 vss sg13_lv_nmos w=0.15u l=0.55u m=4
XV23 cb3 n2 cb3 vss sg13_lv_nmos w=0.15u l=0.55u m=8
XV24 cb4 n2 cb4 vss sg13_lv_nmos w=0.15u l=0.55u m=16

* --- fine DTC: driver 2/4 um; node nf falls on the edge. Unit varactor W/L = 0.15/0.24 um: a
* long unit behind a strong driver scales with the corner like the coarse units. 63 LSBs = 1.74 x
* the largest coarse step at tt, 1.62 at ss, 1.86 at ff; largest fine LSB 0.42 ps tt, 0.52 ss,
* 0.36 ff (benches/dtc.py at tt, ss, ff; runs build/runs/bbpd/dtc_{tt,ss,ff}).
* The 2/4 um input costs ~38 ps at the coarse stage before it (B2 into ~9 fF).
Xfd s4 nf vdd vss bbpd_inv wn=2u wp=4u
XW0 fb0 nf fb0 vss sg13_lv_nmos w=0.15u l=0.24u m=1
XW1 fb1 nf fb1 vss sg13_lv_nmos w=0.15u l=0.24u m=2
XW2 fb2 nf fb2 vss sg13_lv_nmos w=0.15u l=0.24u m=4
XW3 fb3 nf fb3 vss sg13_lv_nmos w=0.15u l=0.24u m=8
XW4 fb4 nf fb4 vss sg13_lv_nmos w=0.15u l=0.24u m=16
XW5 fb5 nf fb5 vss sg13_lv_nmos w=0.15u l=0.24u m=32

* --- sampler clock: one inverter from the fine node to the three samplers (3 x ~3.4 um of clock
* gates ~ 15 fF + wire): 1/2 um, ~50 ps (delay_inv.csv, scale 2 into 20 fF: 52 ps at tt).
Xck nf clk vdd vss bbpd_inv wn=1u wp=2u

* --- window on the div_clk side: the three samplers share the clock, and each sees div_clk through
* its own poly-R / MIM-C branch: late R_0, main R_0 + R_w, early R_0 + 2 R_w. Sampling div_clk
* delayed by D at the clock instant t is sampling the pin at t - D, so the early instant is W before
* the main one and the late instant W after it, referred to the div_clk pin, with W = the branch
* delay step. This keeps the 2 W and the RC off the clock path, so the late decision settles well
* before the falling ref_clk edge at ss, max code.
* W: a poly RC spreads +-20 % over ss..ff where inverter delay spreads 2:1 (run
* build/runs/bbpd/char: an RC step of 82 ps tt, 99 ss, 66 ff; inverters 35, 51, 25 ps). W is set
* near the geometric middle of the +-30 % band so ss and ff both stay inside it. mode_lo
* (= not mode_hi) closes transmission gates that add ~C/2: W ~ 60 ps (mode_hi high, 6.0 GHz),
* ~90 ps (mode_hi low, 4.0 GHz). R_w: rppd 0.5 um wide, 260 ohm/sq: 5.4 um ~ 2.8 kOhm, C ~ 15 fF.
Xg1 div_clk g1 vdd vss bbpd_inv wn=0.3u wp=0.6u          ; 0.3/0.6 input: ~1.3 fF on the 100 um line
Xgd g1 gw vdd vss bbpd_inv wn=1u wp=2u                   ; common driver (~1.5 kOhm) for the three branches
Xmd mode_hi mode_lo vdd vss bbpd_inv wn=0.15u wp=0.15u   ; static
* holds of the gated capacitor nodes (below): in the high mode both halves of each mode gate are
* off, so a minimum NMOS on mode_hi gives the node its DC path to vss; off in the low mode
XHl cxl mode_hi vss vss sg13_lv_nmos w=0.15u l=0.13u      ; late branch
XHm cxm mode_hi vss vss sg13_lv_nmos w=0.15u l=0.13u      ; main branch
XHe cxe mode_hi vss vss sg13_lv_nmos w=0.15u l=0.13u      ; early branch
* late branch: R_0
XRl gw cl vss rppd w=0.5u l=1u                           ; R_0 ~ 0.9 kOhm with heads: the late edge is an RC edge too, shaped like the others at the receivers
XCl cl vss cap_cmim w=2.8u l=2.8u                        ; C = 7.8 um2 x 1.5 fF/um2 ~ 12 fF
Cwcl cl vss 1f                                           ; wire allowance
XTln cl mode_lo cxl vss sg13_lv_nmos w=0.5u l=0.13u      ; mode gate: ~2 kOhm, small beside R_w
XTlp cl mode_hi cxl vdd sg13_lv_pmos w=0.5u l=0.13u      ; PMOS half: full swing through the gate on both edges
XCxl cxl vss cap_cmim w=2.28u l=2.28u                    ; ~7.8 fF: behind the gate's resistance it counts as ~C/2 (W_lo / W_hi ~ 1.5, probe tt)
Cwxl cxl vss 1f                                          ; wire allowance
* main branch: R_0 + R_w
XRm gw cm vss rppd w=0.5u l=6.4u                         ; R_0 + R_w, R_w = 5.4 um: W_hi ~58 ps tt with the 1 fF allowance on each RC node (run build/runs/bbpd/probe_tt)
XCm cm vss cap_cmim w=2.8u l=2.8u                        ; C as the late branch
Cwcm cm vss 1f                                           ; wire allowance
XTmn cm mode_lo cxm vss sg13_lv_nmos w=0.5u l=0.13u      ; mode gate as the late branch
XTmp cm mode_hi cxm vdd sg13_lv_pmos w=0.5u l=0.13u
XCxm cxm vss cap_cmim w=2.28u l=2.28u                    ; as the late branch
Cwxm cxm vss 1f                                          ; wire allowance
* early branch: R_0 + 2 R_w
XRe gw ce vss rppd w=0.5u l=11.6u                        ; R_0 + 1.96 R_w: the slowest edge meets its receiver later at ss; trimmed so early and late W sit alike in the band (probe tt/ss/ff)
XCe ce vss cap_cmim w=2.8u l=2.8u                        ; C as the late branch
Cwce ce vss 1f                                           ; wire allowance
XTen ce mode_lo cxe vss sg13_lv_nmos w=0.5u l=0.13u      ; mode gate as the late branch
XTep ce mode_hi cxe vdd sg13_lv_pmos w=0.5u l=0.13u
XCxe cxe vss cap_cmim w=2.28u l=2.28u                    ; as the late branch
Cwxe cxe vss 1f                                          ; wire allowance
* receivers (slow RC edge in: small, 0.3/0.6, little crowbar), then each branch made differential:
* d_b through two inverters, d through an always-on pass gate and one inverter, so the pair crosses
* near one instant; each drives one sampler input (1 um, ~1.7 fF) + 1 fF: 0.3/0.6 um gives ~25 ps
* (delay_inv.csv, scale 1 into 2 fF: 26 ps at tt, halved width into a like load).
Xrl cl kl vdd vss bbpd_inv wn=0.3u wp=0.6u
Xrm cm km vdd vss bbpd_inv wn=0.3u wp=0.6u
Xre ce ke vdd vss bbpd_inv wn=0.3u wp=0.6u
Xdl1 kl dl1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xdl2 dl1 dlb vdd vss bbpd_inv wn=0.3u wp=0.6u
XPln kl vdd pl vss sg13_lv_nmos w=0.3u l=0.13u           ; pass gate: one inverter's delay
XPlp kl vss pl vdd sg13_lv_pmos w=0.6u l=0.13u           ; 2x NMOS: alike pull on both edges
Cwl pl vss 1f                                            ; wire allowance
Xdl3 pl dl vdd vss bbpd_inv wn=0.3u wp=0.6u
Xdm1 km dm1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xdm2 dm1 dmb vdd vss bbpd_inv wn=0.3u wp=0.6u
XPmn km vdd pm vss sg13_lv_nmos w=0.3u l=0.13u
XPmp km vss pm vdd sg13_lv_pmos w=0.6u l=0.13u
Cwm pm vss 1f                                            ; wire allowance
Xdm3 pm dm vdd vss bbpd_inv wn=0.3u wp=0.6u
Xde1 ke de1 vdd vss bbpd_inv wn=0.3u wp=0.6u
Xde2 de1 deb vdd vss bbpd_inv wn=0.3u wp=0.6u
XPen ke vdd pe vss sg13_lv_nmos w=0.3u l=0.13u
XPep ke vss pe vdd sg13_lv_pmos w=0.6u l=0.13u
Cwe pe vss 1f                                            ; wire allowance
Xde3 pe de vdd vss bbpd_inv wn=0.3u wp=0.6u

* --- samplers: q = 1 when div_clk (through the branch) is high at the clock edge
Xse clk de deb qe qeb vdd vss bbpd_sa
Xsm clk dm dmb qm qmb vdd vss bbpd_sa
Xsl clk dl dlb ql qlb vdd vss bbpd_sa

* --- retime on the falling edge of ref_clk; each flop's output is not(d)
Xfm qm rckp rckn bb_late vdd vss bbpd_dffn       ; bb_late = not(div_clk high at main)
Xfe qeb rckp rckn win_early vdd vss bbpd_dffn    ; win_early = div_clk high at early
Xfl ql rckp rckn win_late vdd vss bbpd_dffn      ; win_late = not(div_clk high at late)
.ends bbpd
