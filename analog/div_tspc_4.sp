* div_tspc_4 -- Johnson divide-by-4 of two TSPC flops; q0 and q1 in quadrature, Gray state.
* ck 250 MHz in (ref_clk or div_clk); q1 clocks the logic at 62.5 MHz. Budget <= 0.15 mW at tt.
*
* Flops: 9-transistor Yuan-Svensson TSPC D flops, positive edge; the last stage gives not-D on
* node y (delay_tspc.csv, "TSPC divide-by-2"). With two inverting flops a Johnson ring needs one
* inversion in the loop: F0 takes d0 = not y1, F1 takes y0, so (y0, y1) steps 00, 01, 11, 10:
* a 2-bit Johnson ring has no unused state, so it starts by itself from any power-up state.
* Outputs: q0 = y0 and q1 = y1 through two inverters each (the dynamic y nodes never see the wire).
*
* Widths are the tables' scale 1 (NMOS 0.5 um, PMOS 1.0 um, L = 0.13 um): delay_tspc.csv gives
* f_toggle_max 6.25 GHz and clock-to-q 117 ps into 5 fF at tt, far beyond 250 MHz; a smaller flop
* saves nothing that matters (about 6 uW a flop at 250 MHz: 15 fF x 1.44 V2 x 250 MHz).
* The 9-T flop dips y when y holds a 1 across a rising edge: stage 3 conducts until the
* precharged n2 has fallen. Stage 2's NMOS stack is 5x stage 3's (1.5 um against 0.3 um), which
* holds the dip to ~190 mV at tt (div_tspc_4_tran, y1_dip_mv): y stays far above the 0.55 V trip
* of the next inverter. The narrow stage 3 costs 20 ps of y fall time, nothing at 250 MHz.
* Measured (bench div_tspc_4_tran, 20 fF on q0 and q1): 12 uW at tt; ck -> q1 203 / 225 ps
* (rise / fall) at tt, 287 / 316 ps at ss; duty 50.1 %; q1 leads q0 by 90 degrees; y dip 107 to
* 214 mV over tt, ss, ff.
.subckt div_tspc_4 ck q0 q1 vdd vss
* ---- F0: d0 = y1b -> y0 ----
XM01 f0x  y1b vdd  vdd sg13_lv_pmos w=1.0u l=0.13u  ; stage 1 pull-up, scale 1 (delay_tspc.csv)
XM02 f0n1 ck  f0x  vdd sg13_lv_pmos w=1.0u l=0.13u  ; clock gate of stage 1, as above
XM03 f0n1 y1b vss  vss sg13_lv_nmos w=0.5u l=0.13u  ; stage 1 pull-down, scale 1
XM04 f0n2 ck  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u  ; stage 2 precharge, scale 1
XM05 f0n2 f0n1 f0s2 vss sg13_lv_nmos w=1.5u l=0.13u ; stage 2 evaluate, 5x stage 3: n2 falls first
XM06 f0s2 ck  vss  vss sg13_lv_nmos w=1.5u l=0.13u  ; stage 2 clock foot, as XM05
XM07 y0   f0n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; stage 3 pull-up, scale 1
XM08 y0   f0n2 f0s3 vss sg13_lv_nmos w=0.3u l=0.13u ; stage 3 pull-down, n2 next to y; narrow so n2 falls first: y dip ~160 mV at tt
XM09 f0s3 ck  vss  vss sg13_lv_nmos w=0.3u l=0.13u  ; stage 3 clock foot, as XM08
* leakers: a DC path for each node that a standing ck leaves between off devices. ck high: n1
* low, n2 high, so y low; ck low: y high. Each is a minimum device biased as a mirror leg: NMOS
* 0.13 to 0.41 uA, PMOS 0.02 to 0.33 uA over the corners; a node held for a 2 ns half period moves
* by < 0.1 V at tt (~0.2 V at ff, -40 C, far from a 0.55 V trip), and the stages override it at once
XLB1 vln vln vss vss sg13_lv_nmos w=0.15u l=0.13u   ; diode of the NMOS leakers
XLB2 vln vss vdd vdd sg13_lv_pmos w=0.15u l=40u     ; its current: long channel, 0.08 to 0.24 uA over the corners
XLB3 vlp vlp vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; diode of the PMOS leakers, 8x a leaker: 1/8 of its current
XLB4 vlp vdd vss vss sg13_lv_nmos w=0.15u l=80u     ; its current, 0.16 to 0.47 uA
XL01 f0n1 vln vss vss sg13_lv_nmos w=0.15u l=0.13u  ; n1 low when d is low (ck high)
XL02 f0n2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; n2 high when n1 is low (ck high)
XL03 y0   vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; y high (ck low): a held 1 does not droop before the edge
XL04 f0x  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; x high when d is high (ck high)
XL05 f0s2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; s2 high (ck low)
XL06 f0s3 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; s3 high with y (ck low)
* ---- F1: d1 = y0 -> y1 ----
XM11 f1x  y0  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u  ; as XM01
XM12 f1n1 ck  f1x  vdd sg13_lv_pmos w=1.0u l=0.13u  ; as XM02
XM13 f1n1 y0  vss  vss sg13_lv_nmos w=0.5u l=0.13u  ; as XM03
XM14 f1n2 ck  vdd  vdd sg13_lv_pmos w=1.0u l=0.13u  ; as XM04
XM15 f1n2 f1n1 f1s2 vss sg13_lv_nmos w=1.5u l=0.13u ; as XM05
XM16 f1s2 ck  vss  vss sg13_lv_nmos w=1.5u l=0.13u  ; as XM06
XM17 y1   f1n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; as XM07
XM18 y1   f1n2 f1s3 vss sg13_lv_nmos w=0.3u l=0.13u ; as XM08
XM19 f1s3 ck  vss  vss sg13_lv_nmos w=0.3u l=0.13u  ; as XM09
* leakers as F0
XL11 f1n1 vln vss vss sg13_lv_nmos w=0.15u l=0.13u  ; as XL01
XL12 f1n2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; as XL02
XL13 y1   vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; as XL03
XL14 f1x  vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; as XL04
XL15 f1s2 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; as XL05
XL16 f1s3 vlp vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; as XL06
* ---- ring inversion and output buffers ----
XM21 y1b y1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; y1 -> d0: light load on the dynamic node y1
XM22 y1b y1  vss vss sg13_lv_nmos w=0.3u l=0.13u   ; Wp/Wn = 2 for a mid-rail trip (gmid tables: PMOS ~half the NMOS ID/W)
XM23 q1  y1b vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; q1 driver: scale 2 inverter into 20 fF, 52 ps (delay_inv.csv)
XM24 q1  y1b vss vss sg13_lv_nmos w=1.0u l=0.13u   ; as XM23
XM25 y0b y0  vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; as XM21, keeps q0 and q1 paths alike
XM26 y0b y0  vss vss sg13_lv_nmos w=0.3u l=0.13u   ; as XM22
XM27 q0  y0b vdd vdd sg13_lv_pmos w=2.0u l=0.13u   ; as XM23
XM28 q0  y0b vss vss sg13_lv_nmos w=1.0u l=0.13u   ; as XM24
* wire allowance until drawn: 1 fF on every internal switching node
Cw01 f0n1 vss 1f
Cw02 f0n2 vss 1f
Cw03 y0   vss 1f
Cw11 f1n1 vss 1f
Cw12 f1n2 vss 1f
Cw13 y1   vss 1f
Cw21 y1b  vss 1f
Cw25 y0b  vss 1f
.ends div_tspc_4
