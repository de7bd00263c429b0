* bench: impulse sensitivity of the VCO -- small charge kicks in the high mode's pattern
* vco (benches/levels/vco.sp: vco_core + coil_pair) + bias_beta + ref_buf_inj (injection off), each
* tank node loaded with 22 fF (divider or buffer input and 60 um of wire), the calibrated codes.
* After the start-up, kicks of a small charge a node (into a1 and b2, out of b1 and a2; triangles
* 10 ps wide) come ~2.5 ns apart, each a fraction of a VCO cycle later in tank phase than the one
* before. benches/model_bench.py writes the parameters, the kicks and the initial conditions of
* the slow nodes, and reads the waveforms.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.param PARAMS
*IC
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vmode mode_hi 0 {mode*vdd}
Ven inj_en 0 0
Vsrc ref_in 0 0
VCODES
Xbias hi vbn vbp icml vdd vss bias_beta
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 hi sat_ok vdd vss vco
Xinj ref_in a1 b1 a2 b2 inj_en vss mode_hi ref_clk vdd vss ref_buf_inj
* start-up kick, 30 ps of 2 mA into the tanks in the wanted mode's pattern
Ik1  b1 a1 pulse(0 2m 50p 10p 10p 30p 1)
Ik2h a2 b2 pulse(0 {2m*mode} 50p 10p 10p 30p 1)
Ik2l b2 a2 pulse(0 {2m*(1-mode)} 50p 10p 10p 30p 1)
* the kicks (benches/model_bench.py)
KICKS
Cref ref_clk vss 30f
Cla1 a1 vss 22f
Clb1 b1 vss 22f
Cla2 a2 vss 22f
Clb2 b2 vss 22f
.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
save v(a1) v(b1) v(a2) v(b2) v(xvco.xcore.gp1) v(xvco.xcore.gn1) v(xvco.xcore.sn1) v(xvco.xcore.gp2) v(xvco.xcore.gn2) v(xvco.xcore.sn2) i(vdd)
run
wrdata isf.txt v(a1) v(b1) v(a2) v(b2) v(xvco.xcore.gp1) v(xvco.xcore.gn1) v(xvco.xcore.sn1) v(xvco.xcore.gp2) v(xvco.xcore.gn2) v(xvco.xcore.sn2)
echo "done = 1"
quit
.endc
.end
