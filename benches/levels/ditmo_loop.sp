* ditmo_loop -- the analog loop of Ditmo: every transistor block wired as the Ditmo architecture's
* block diagram, with the inter-block wire loads of its table (0.2 fF/um). The logic (rtl/) and
* the serializer load sit outside, in the bench. Level above the leaf cells: include it in a deck
* that has the cells (cells.spice) and benches/levels/vco.sp.
* Ports: logic inputs, then clocks and decisions out, then the serializer pins, then supplies.
.subckt ditmo_loop ref_in inj_en mode_hi vco_en bias_en
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ ref_clk div_clk clk_lg dq1 dq0 bb_late win_early win_late outp outn vdd vss
+ params: cin_ob=27.5f cin_div2=17.4f

* bias: beta multiplier, gate levels and the CML tail gate over 200 um each (40 fF)
Xbias bias_en vbn vbp icml vdd vss bias_beta
Cw_vbn vbn vss 40f
Cw_vbp vbp vss 40f
Cw_icml icml vss 40f

* the two-core VCO with its coils (benches/levels/vco.sp); logic bits arrive over 150 um (30 fF)
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ vco_en vdd vss vco
Cw_c4 coarse4 vss 30f
Cw_c3 coarse3 vss 30f
Cw_c2 coarse2 vss 30f
Cw_c1 coarse1 vss 30f
Cw_c0 coarse0 vss 30f
Cw_fa5 fine_a5 vss 30f
Cw_fa4 fine_a4 vss 30f
Cw_fa3 fine_a3 vss 30f
Cw_fa2 fine_a2 vss 30f
Cw_fa1 fine_a1 vss 30f
Cw_fa0 fine_a0 vss 30f
Cw_fb5 fine_b5 vss 30f
Cw_fb4 fine_b4 vss 30f
Cw_fb3 fine_b3 vss 30f
Cw_fb2 fine_b2 vss 30f
Cw_fb1 fine_b1 vss 30f
Cw_fb0 fine_b0 vss 30f

* reference buffer and injector: shorting switches on both tanks (pulse wire inside the block)
Xinj ref_in a1 b1 a2 b2 inj_en mode_hi ref_clk vdd vss ref_buf_inj

* tank 1 -> CML /2 over 60 um (12 fF a node); tank 2 -> output buffer over 60 um
Cw_a1 a1 vss 12f
Cw_b1 b1 vss 12f
Cw_a2 a2 vss 12f
Cw_b2 b2 vss 12f
Xdiv2 a1 b1 icml div2_out vdd vss div2_cml
Xob a2 b2 icml outp outn vdd vss outbuf_cml
* dummies so that the two tanks' loads match within 2 fF (Ditmo architecture, Blocks and ports):
* tank 2 carries a dummy /2 input, tank 1 a dummy buffer input; each is the other block's input
* capacitance at 6.0 GHz as measured in its own bench (benches/div_tank_loads.sp, tt): outbuf_cml
* 27.5 fF, div2_cml 17.4 fF a node. A capacitor copies the capacitance, not the input's loss.
Cdum_a1 a1 vss {cin_ob}
Cdum_b1 b1 vss {cin_ob}
Cdum_a2 a2 vss {cin_div2}
Cdum_b2 b2 vss {cin_div2}

* /2 output to the TSPC /8 or /12 over 40 um (8 fF); /12 in the high mode
Cw_d2 div2_out vss 8f
Xdiv div2_out mode_hi div_clk vdd vss div_tspc_812

* div_clk and ref_clk to the detector and their /4 stages over 100 um each (20 fF)
Cw_div div_clk vss 20f
Cw_ref ref_clk vss 20f
Xpd ref_clk div_clk dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ mode_hi bb_late win_early win_late vdd vss bbpd
Cw_c4d dtc_c4 vss 30f
Cw_c3d dtc_c3 vss 30f
Cw_c2d dtc_c2 vss 30f
Cw_c1d dtc_c1 vss 30f
Cw_c0d dtc_c0 vss 30f
Cw_f5d dtc_f5 vss 30f
Cw_f4d dtc_f4 vss 30f
Cw_f3d dtc_f3 vss 30f
Cw_f2d dtc_f2 vss 30f
Cw_f1d dtc_f1 vss 30f
Cw_f0d dtc_f0 vss 30f

* clk_lg: ref_clk / 4 (62.5 MHz) clocks the logic; dq1 dq0: div_clk / 4 for the counter
Xlg ref_clk lg_q0 clk_lg vdd vss div_tspc_4
Xdq div_clk dq0 dq1 vdd vss div_tspc_4
.ends ditmo_loop
