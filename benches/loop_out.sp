* bench: Ditmo's output path (benches/levels/output_path.sp), the skip as the logic drives it
* Codes and tail from DC sources, the serializer load on the output. Run by benches/loop.py, which
* writes the .param line, the reference's and the skip request's edges, and reads the waveforms.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.include benches/levels/tank.sp
.include benches/levels/output_path.sp
.param PARAMS
*IC

Vdd vdd 0 {vdd}
* a 30 ps, 2 mA kick into both tanks in the wanted mode's pattern starts the oscillation
Ik1 xout.b1 xout.a1 pulse(0 2m 50p 10p 10p 30p 1)
Ik2 xout.a2 xout.b2 pulse(0 {4m * mode_hi - 2m} 50p 10p 10p 30p 1)
* reference: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm; edges written by benches/loop.py
Vref ref_src 0 REF_SOURCE
Rref ref_src ref_in 50
* inj_en rises while the reference is low
Vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj + 50p} {vdd * inj})
* skip request from the logic's clk_lg flops: 0.25 ns after a reference rising edge, one clk_lg
* cycle long, once in 8 clk_lg cycles; 150 um of wire
Vskip skip_src 0 SKIP_SOURCE
Rskip skip_src skip 50
Cw_skip skip 0 30f
Vmode mode_hi 0 {vdd * mode_hi}
Ven vco_en 0 {vdd}
Vben bias_en 0 {vdd}
Vc4 coarse4 0 {vdd * c4}
Vc3 coarse3 0 {vdd * c3}
Vc2 coarse2 0 {vdd * c2}
Vc1 coarse1 0 {vdd * c1}
Vc0 coarse0 0 {vdd * c0}
Vfa5 fine_a5 0 {vdd * fa5}
Vfa4 fine_a4 0 {vdd * fa4}
Vfa3 fine_a3 0 {vdd * fa3}
Vfa2 fine_a2 0 {vdd * fa2}
Vfa1 fine_a1 0 {vdd * fa1}
Vfa0 fine_a0 0 {vdd * fa0}
Vfb5 fine_b5 0 {vdd * fb5}
Vfb4 fine_b4 0 {vdd * fb4}
Vfb3 fine_b3 0 {vdd * fb3}
Vfb2 fine_b2 0 {vdd * fb2}
Vfb1 fine_b1 0 {vdd * fb1}
Vfb0 fine_b0 0 {vdd * fb0}
Vt3 tail3 0 {vdd * t3}
Vt2 tail2 0 {vdd * t2}
Vt1 tail1 0 {vdd * t1}
Vt0 tail0 0 {vdd * t0}

Xout ref_in inj_en skip mode_hi vco_en bias_en coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk div_clk outp outn vdd 0 ditmo_out
* the detector's and the /4 stage's reference inputs
Cref_in ref_clk 0 10f

* serializer input: 40 fF a side plus 100 um of wire at 0.2 fF/um
Cser_p outp 0 60f
Cser_n outn 0 60f

.tran {tstep} {tstop} 0 {tstep}
.options method=trap
.control
save v(xout.a1) v(xout.b1) v(outp) v(outn) v(ref_clk) v(div_clk) v(skip) i(vdd) v(sat_ok) SLOW_NODES
run
let vtank1 = v(xout.a1) - v(xout.b1)
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata tank1.txt vtank1
wrdata out.txt vout
wrdata clocks.txt v(ref_clk) v(div_clk) v(skip)
wrdata supply.txt idd
wrdata slow.txt SLOW_NODES
wrdata sat.txt v(sat_ok)
quit
.endc
.end
