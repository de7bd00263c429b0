* div_tspc_812 -- divide by 8 (sel12 low) or by 12 (sel12 high), 50 % out
*
* TSPC /2 prescaler, then a synchronous 3-bit Johnson counter at ck/2 that counts to 4 or 6;
* out = div_clk, 250 MHz. ck is div2_cml's out: 3.0 GHz (6.0 GHz mode) or 2.0 GHz (4.0 GHz mode);
* first stage toggles at >= 3.6 GHz at ss. Budget <= 0.8 mW at tt.
*
* Why this structure:
* - Only the prescaler runs at ck; it is a toggle flop (D = its own not-Q node p), the one use
*   of the 9-T TSPC flop that cannot glitch (its output never holds a value across an edge).
* - The Johnson counter is synchronous at ck2 = ck/2 (1.5 GHz), so ck -> out is one prescaler,
*   one clock buffer and one flop, whatever the ratio; a ripple chain would add a flop delay a
*   stage. A Johnson state bit is 50 % by construction: out is 4 + 4 or 6 + 6 ck2 cycles.
* - Ratio: q0 <- d0, q1 <- q0, q2 <- q1 with d0 = not(q1) (count 4) or d0 = not(q2) (count 6).
*   The 3-bit ring has a parasitic loop 010 -> 101; d0 = NOR(m, q1 and not q0) with
*   m = sel12 ? q2 : q1 leaves the legal sequence unchanged and sends 010 to 001 and 101 to 010,
*   so the counter starts by itself (bench div_tspc_812_start). With sel12 low the same gate is
*   not(q1) (not(q1) and (not(q1) or q0) = not(q1)).
* - The output flop F1 (q1) is a C2MOS master-slave flop on ck2 and ck2b, not TSPC: the 9-T
*   flop's output dips when it holds a 1 across an edge (div_tspc_4: 100 to 160 mV at tt),
*   harmless on a D input but not on a clock that feeds bbpd and div_tspc_4. F0 and F2 are TSPC:
*   their dips land on D inputs just after the edge, when a TSPC first stage can only fall and a
*   C2MOS master is shut, so they cannot be captured.
* - ck -> out: 316 to 325 ps at tt, 3.0 and 2.0 GHz (bench div_tspc_812_tran): prescaler and
*   ck2 buffer ~120 ps, ck2b, F1's slave, two inverters. The q1n inverter costs 35 to 70 ps
*   and keeps the slave off the driver: ss toggle limit 3.6 to 4.0 GHz (3.0 GHz without it).
* Measured: /12 and /8 exact, out duty 49.9 % at tt; toggles from 2.0 up to 3.6 GHz at ss
* (bench div_tspc_812_fmax); 0.21 mW at 3.0 GHz, tt.
* Node polarities: y0 = not q0 (TSPC inverts), s = not q1 (F1 takes y0), q1n = q1, y2 = q2 (F2
* takes s). d0 = not(q1n and (y0 or sel12b) or (sel12 and y2)), one complex gate.
* out = not s = q1 (an inverter pair s -> q1n -> out).
.subckt div_tspc_812 ck sel12 out vdd vss
* ---- prescaler P: TSPC toggle flop on ck; p = its not-Q node, D = p ----
* scale 2 of delay_tspc.csv (NMOS 1.0 um, PMOS 2.0 um): f_toggle_max 6.5 GHz into 10 fF at tt,
* about 1.8x the 3.6 GHz needed at ss (the whole divider: 3.6 GHz at ss, div_tspc_812_fmax)
XP1 px1 p   vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; stage 1 pull-up, scale 2 (delay_tspc.csv)
XP2 pn1 ck  px1 vdd sg13_lv_pmos w=2.0u l=0.13u   ; stage 1 clock gate, scale 2
XP3 pn1 p   vss vss sg13_lv_nmos w=1.0u l=0.13u   ; stage 1 pull-down, scale 2
XP4 pn2 ck  vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; stage 2 precharge, scale 2
XP5 pn2 pn1 px2 vss sg13_lv_nmos w=1.0u l=0.13u   ; stage 2 evaluate, scale 2
XP6 px2 ck  vss vss sg13_lv_nmos w=1.0u l=0.13u   ; stage 2 clock foot, scale 2
XP7 p   pn2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; stage 3 pull-up, scale 2
XP8 p   pn2 px3 vss sg13_lv_nmos w=1.0u l=0.13u   ; stage 3 pull-down, scale 2
XP9 px3 ck  vss vss sg13_lv_nmos w=1.0u l=0.13u   ; stage 3 clock foot, scale 2
* ---- leakers: a DC path for each node that a standing ck leaves between off devices ----
* A standing ck then holds p low and ck2 high, whatever its level. Each leaker is a minimum device
* biased as a mirror leg: 0.25 to 0.9 uA over the corners, < 50 mV on a node in a 250 ps half
* period, overridden at once by the stages, and only its junction on the node.
XLB1 vln vln vss vss sg13_lv_nmos w=0.15u l=0.13u  ; diode of the NMOS leakers
XLB2 vln vss vdd vdd sg13_lv_pmos w=0.15u l=20u    ; its current: long channel, 0.16 to 0.48 uA over the corners
XLB3 vlp vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; diode of the PMOS leakers
XLB4 vlp vdd vss vss sg13_lv_nmos w=0.15u l=80u    ; its current, as XLB2
XLP1 pn1 vln vss vss sg13_lv_nmos w=0.15u l=0.13u  ; pn1 low (ck high, p low)
XLP2 pn2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; pn2 high (ck high, pn1 low)
XLP3 p   vln vss vss sg13_lv_nmos w=0.15u l=0.13u  ; p low (ck low)
XLP4 px2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; px2 high (ck low)
* ---- ck2 buffer: p -> ck2 (clocks F0, F2, F1) and ck2 -> ck2b (F1's second phase) ----
* ck2b comes from ck2, not from p, so F1's slave cannot move before ck2 rises while F2 is still
* open (no hold race); F1's slave PMOS is widened to even out its rise and fall.
XB1 ck2  p   vdd vdd sg13_lv_pmos w=2.0u l=0.13u  ; scale 2 inverter into ~18 fF of flop clocks: 50 ps (delay_inv.csv, 20 fF)
XB2 ck2  p   vss vss sg13_lv_nmos w=1.0u l=0.13u  ; as XB1
XB3 ck2b ck2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u  ; scale 2 into F1's two clock gates (~6 fF): 27 ps (delay_inv.csv, 5 fF)
XB4 ck2b ck2 vss vss sg13_lv_nmos w=1.0u l=0.13u  ; as XB3
* ---- F0: TSPC, D = d0, not-Q node y0 = not q0; scale 1 (delay_tspc.csv: 5.5 GHz into 10 fF), ----
* ---- stage 2 and 3 NMOS as in div_tspc_4 (small dip when y holds a 1) ----
XF01 f0x  d0  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1, 3.7x margin over 1.5 GHz
XF02 f0n1 ck2 f0x  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF03 f0n1 d0  vss  vss sg13_lv_nmos w=0.5u l=0.13u ; scale 1
XF04 f0n2 ck2 vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF05 f0n2 f0n1 f0s2 vss sg13_lv_nmos w=1.5u l=0.13u ; stage 2 at 5x stage 3: small hold-1 dip (div_tspc_4)
XF06 f0s2 ck2 vss  vss sg13_lv_nmos w=1.5u l=0.13u ; as XF05
XF07 y0   f0n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF08 y0   f0n2 f0s3 vss sg13_lv_nmos w=0.3u l=0.13u ; narrow stage 3 pull-down (div_tspc_4)
XF09 f0s3 ck2 vss  vss sg13_lv_nmos w=0.3u l=0.13u ; as XF08
* leakers (ck2 stands high): f0n1 low, f0n2 high, so y0 low; f0x high when d0 is high
XLF01 f0n1 vln vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XLP1
XLF02 f0n2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
XLF03 f0x  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
* ---- F1: C2MOS master-slave, D = y0, slave node s = not q1 ----
XF11 f1a  y0   vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; master, on while ck2 low; scale 1 stack
XF12 f1m  ck2  f1a vdd sg13_lv_pmos w=1.0u l=0.13u ; master clock, next to the storage node
XF13 f1m  ck2b f1b vss sg13_lv_nmos w=0.5u l=0.13u ; master clock
XF14 f1b  y0   vss vss sg13_lv_nmos w=0.5u l=0.13u ; master data
XF15 f1c  f1m  vdd vdd sg13_lv_pmos w=3.0u l=0.13u ; slave, on while ck2 high; PMOS 3x NMOS: its rise waits for ck2b, so it is made faster
XF16 s    ck2b f1c vdd sg13_lv_pmos w=3.0u l=0.13u ; slave clock, as XF15
XF17 s    ck2  f1d vss sg13_lv_nmos w=1.0u l=0.13u ; slave clock
XF18 f1d  f1m  vss vss sg13_lv_nmos w=1.0u l=0.13u ; slave data
* leakers (ck2 stands high, the master shut): f1m high, so s low; f1b high when y0 is low; f1c
* low with s (the slave's PMOS clock gate passes only a weak low)
XLF11 f1m  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
XLF12 f1b  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
XLF13 f1c  vln vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XLP1
* ---- F2: TSPC, D = s, not-Q node y2 = q2; scale 1 ----
XF21 f2x  s   vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF22 f2n1 ck2 f2x  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF23 f2n1 s   vss  vss sg13_lv_nmos w=0.5u l=0.13u ; scale 1
XF24 f2n2 ck2 vdd  vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF25 f2n2 f2n1 f2s2 vss sg13_lv_nmos w=1.5u l=0.13u ; stage 2 at 5x stage 3: small hold-1 dip (div_tspc_4)
XF26 f2s2 ck2 vss  vss sg13_lv_nmos w=1.5u l=0.13u ; as XF25
XF27 y2   f2n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ; scale 1
XF28 y2   f2n2 f2s3 vss sg13_lv_nmos w=0.3u l=0.13u ; narrow stage 3 pull-down (div_tspc_4)
XF29 f2s3 ck2 vss  vss sg13_lv_nmos w=0.3u l=0.13u ; as XF28
* leakers as F0
XLF21 f2n1 vln vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XLP1
XLF22 f2n2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
XLF23 f2x  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; as XLP2
* ---- next state d0 = not( q1n (y0 + sel12b) + sel12 y2 ), one complex gate ----
* pull-down: q1n in series with (y0 | sel12b), in parallel with sel12 in series with y2
XG1 d0  q1n  g1  vss sg13_lv_nmos w=0.5u l=0.13u   ; 2-high stacks at 1.5 GHz: scale 1 widths suffice (path ~200 ps of 667)
XG2 g1  y0   vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as XG1
XG3 g1  sel12b vss vss sg13_lv_nmos w=0.5u l=0.13u ; as XG1
XG4 d0  sel12 g2 vss sg13_lv_nmos w=0.5u l=0.13u   ; as XG1
XG5 g2  y2   vss vss sg13_lv_nmos w=0.5u l=0.13u   ; as XG1
* pull-up (dual): (q1n | (y0 series sel12b)) in series with (sel12 | y2)
XG6 g3  sel12 vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; 2x NMOS for a 2-high PMOS stack
XG7 g3  y2   vdd vdd sg13_lv_pmos w=1.0u l=0.13u   ; as XG6
XG8 d0  q1n  g3  vdd sg13_lv_pmos w=1.0u l=0.13u   ; as XG6
XG9 g4  y0   g3  vdd sg13_lv_pmos w=1.0u l=0.13u   ; as XG6
XG10 d0 sel12b g4 vdd sg13_lv_pmos w=1.0u l=0.13u  ; as XG6
XS1 sel12b sel12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; static select: minimum-ish inverter
XS2 sel12b sel12 vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XS1
* ---- output: s -> q1n -> out into 30 fF (100 um of wire + bbpd and div_tspc_4 inputs) ----
XO1 q1n s   vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; scale 2: feeds the gate (2 inputs) and the driver (FO ~4)
XO2 q1n s   vss vss sg13_lv_nmos w=1.0u l=0.13u   ; as XO1
XO3 out q1n vdd vdd sg13_lv_pmos w=6.0u l=0.13u   ; scale 6 into 30 fF: ~40 ps (delay_inv.csv, scale 4 into 20 fF 35 ps)
XO4 out q1n vss vss sg13_lv_nmos w=3.0u l=0.13u   ; as XO3
* wire allowance until drawn: 1 fF on every internal switching node
Cw01 pn1 vss 1f
Cw02 pn2 vss 1f
Cw03 p   vss 1f
Cw04 ck2 vss 1f
Cw05 ck2b vss 1f
Cw06 f0n1 vss 1f
Cw07 f0n2 vss 1f
Cw08 y0  vss 1f
Cw09 f1m vss 1f
Cw10 s   vss 1f
Cw11 f2n1 vss 1f
Cw12 f2n2 vss 1f
Cw13 y2  vss 1f
Cw14 d0  vss 1f
Cw15 q1n vss 1f
.ends div_tspc_812
