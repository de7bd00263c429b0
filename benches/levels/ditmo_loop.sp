* ditmo_loop -- the analog loop of Ditmo: every transistor block wired as in the block diagram,
* with the inter-block wire loads (0.2 fF/um). The logic (rtl/) and
* the serializer load sit outside, in the bench. Level above the leaf cells: include it in a deck
* that has the cells (cells.spice), benches/levels/vco.sp and benches/levels/tank.sp.
* Ports: logic inputs, then sat_ok, clocks and decisions out, then the serializer pins, then supplies.
.subckt ditmo_loop ref_in inj_en skip mode_hi vco_en bias_en
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ tail3 tail2 tail1 tail0 sat_ok
+ ref_clk div_clk clk_lg dq1 dq0 bb_late win_early win_late outp outn vdd vss

* every device on the tanks (benches/levels/tank.sp), then the real div2_cml and outbuf_cml
Xtank ref_in inj_en skip mode_hi vco_en bias_en coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk a1 b1 a2 b2 icml vdd vss ditmo_tank
Xdiv2 a1 b1 icml div2_out vdd vss div2_cml
Xob a2 b2 icml outp outn vdd vss outbuf_cml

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
