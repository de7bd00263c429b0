* bench: ref_buf_inj on the VCO -- free-running, single-pulse phase response and lock runs
* vco_core + coil_pair (benches/levels/vco.sp) + bias_beta + ref_buf_inj, one corner.
* Each tank node carries 22 fF for its loads until they are measured (div2_cml / outbuf_cml input
* 10 fF + 60 um of wire at 0.2 fF/um; Ditmo architecture, Blocks and ports), as the vco bench does.
* The reference (0 to vdd, 50 ps edges) starts at tinj, after the VCO's start-up and amplitude loop;
* inj_en rises with it. benches/inj.py sets the parameters below for each run:
*   free-running: injen = 0;  phase response: tref = a few ns + a fraction of a VCO cycle, so each
*   pulse lands at a new tank phase;  lock: tref = 24 (or 16) / (f0 + df), at 50 steps a cycle.
* It reads tank1.txt (v(a1) - v(b1), the switch gate, v(a1) + v(b1)) written by the control block.
.include header.spice
.include cells.spice
.include levels_vco.sp                 ; copy of benches/levels/vco.sp, written by benches/inj.py
.param mode=1 injen=1 tinj=40n tref=8.0069n tstop=140n tstep=0.8333p
.param c4=1 c3=0 c2=0 c1=0 c0=0
.param fa5=1 fa4=0 fa3=0 fa2=0 fa1=0 fa0=0 fb5=1 fb4=0 fb3=0 fb2=0 fb1=0 fb0=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vmode mode_hi 0 {mode*vdd}
Ven inj_en 0 pulse(0 {injen*vdd} {tinj-1n} 50p 50p 1 2)
Vref ref_in 0 pulse(0 {vdd} {tinj} 50p 50p {tref/2-50p} {tref})
Vc4 coarse4 0 {c4*vdd}
Vc3 coarse3 0 {c3*vdd}
Vc2 coarse2 0 {c2*vdd}
Vc1 coarse1 0 {c1*vdd}
Vc0 coarse0 0 {c0*vdd}
Vfa5 fine_a5 0 {fa5*vdd}
Vfa4 fine_a4 0 {fa4*vdd}
Vfa3 fine_a3 0 {fa3*vdd}
Vfa2 fine_a2 0 {fa2*vdd}
Vfa1 fine_a1 0 {fa1*vdd}
Vfa0 fine_a0 0 {fa0*vdd}
Vfb5 fine_b5 0 {fb5*vdd}
Vfb4 fine_b4 0 {fb4*vdd}
Vfb3 fine_b3 0 {fb3*vdd}
Vfb2 fine_b2 0 {fb2*vdd}
Vfb1 fine_b1 0 {fb1*vdd}
Vfb0 fine_b0 0 {fb0*vdd}
Xbias hi vbn vbp icml vdd vss bias_beta
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ hi vdd vss vco
Xinj ref_in a1 b1 a2 b2 inj_en mode_hi ref_clk vdd vss ref_buf_inj
Cref ref_clk vss 30f                  ; 100 um x 0.2 fF/um + bbpd and div_tspc_4 inputs
Cla1 a1 vss 22f                       ; tank loads (see header)
Clb1 b1 vss 22f
Cla2 a2 vss 22f
Clb2 b2 vss 22f
.tran {tstep} {tstop} 0 {tstep}
.control
save v(a1) v(b1) v(xinj.pulse) i(vdd)
run
wrdata tank1.txt v(a1)-v(b1) v(xinj.pulse) v(a1)+v(b1)
quit
.endc
.end
