* ditmo_out -- the output path of Ditmo: every device on the tanks, the divider chain and the buffer
* The tank level (benches/levels/tank.sp) with div2_cml, div_tspc_812 and outbuf_cml whole, and the
* inter-block wire loads at 0.2 fF/um. The detector and the /4 stages are left out: they act on
* the output edges only through codes. Include it in a deck that has the cells (cells.spice),
* benches/levels/vco.sp and benches/levels/tank.sp.
.subckt ditmo_out ref_in inj_en skip mode_hi vco_en bias_en
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk div_clk outp outn vdd vss

* tanks, then the real div2_cml and outbuf_cml
Xtank ref_in inj_en skip mode_hi vco_en bias_en coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk a1 b1 a2 b2 icml vdd vss ditmo_tank
Xdiv2 a1 b1 icml div2_out vdd vss div2_cml
Xob a2 b2 icml outp outn vdd vss outbuf_cml

* /2 to the TSPC /8 or /12 over 40 um; /12 in the high mode
Cw_d2 div2_out vss 8f
Xdiv div2_out mode_hi div_clk vdd vss div_tspc_812

* div_clk and ref_clk over 100 um each
Cw_div div_clk vss 20f
Cw_ref ref_clk vss 20f
.ends ditmo_out
