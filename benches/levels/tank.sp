* ditmo_tank -- every device that touches the two tanks: bias, VCO with its coils, injector, dummies
* The level below the whole loop and the deck that places the codes (benches/loop_tank.sp): the
* tank-side input stages of div2_cml (tank 1) and outbuf_cml (tank 2) are added by the level above,
* the whole block in the loop, the input stage alone in the tank deck. Include it in a deck that
* has the cells (cells.spice) and benches/levels/vco.sp. Wire loads at 0.2 fF/um.
.subckt ditmo_tank ref_in inj_en skip mode_hi vco_en bias_en
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk a1 b1 a2 b2 icml vdd vss

* bias over 200 um each
Xbias bias_en vbn vbp icml vdd vss bias_beta
Cw_vbn vbn vss 40f
Cw_vbp vbp vss 40f
Cw_icml icml vss 40f

* VCO and coils; logic bits over 150 um
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 vco_en sat_ok vdd vss vco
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
Cw_t3 tail3 vss 30f
Cw_t2 tail2 vss 30f
Cw_t1 tail1 vss 30f
Cw_t0 tail0 vss 30f
Cw_sat sat_ok vss 30f

* reference buffer and injector (pulse line inside the block)
Xinj ref_in a1 b1 a2 b2 inj_en skip mode_hi ref_clk vdd vss ref_buf_inj

* tank nodes to div2_cml (tank 1) and outbuf_cml (tank 2): 60 um each
Cw_a1 a1 vss 12f
Cw_b1 b1 vss 12f
Cw_a2 a2 vss 12f
Cw_b2 b2 vss 12f

* dummies, the other block's real input stage: an outbuf input on tank 1, a /2 input on tank 2
Xdum1 a1 b1 icml dum1p dum1n vdd vss outbuf_cml_in
Xdum2 a2 b2 icml dum2p dum2n vdd vss div2_cml_in
.ends ditmo_tank
