* bench: ref_buf_inj on the VCO -- free-running, phase response, locked template, lock runs
* vco (benches/levels/vco.sp: vco_core + coil_pair) + bias_beta + ref_buf_inj, one corner.
* Each tank node carries 22 fF for the divider or buffer input and its 60 um of wire.
* The reference (0 to vdd, 50 ps edges, 50 % duty, through 50 ohm) starts at tinj, after the
* VCO's start-up; inj_en rises 1 ns before it. benches/inj.py sets the parameters of each run.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.param mode=1 injen=1 tinj=40n tref=4n tstop=140n tstep=1p
.param c4=1 c3=0 c2=0 c1=0 c0=0
.param fa5=1 fa4=0 fa3=0 fa2=0 fa1=0 fa0=0 fb5=1 fb4=0 fb3=0 fb2=0 fb1=0 fb0=0
.param t3=1 t2=1 t1=1 t0=1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vmode mode_hi 0 {mode*vdd}
Ven ens 0 pulse(0 {injen*vdd} {tinj-1n} 50p 50p 1 2)
Ren ens inj_en 50
Cen inj_en 0 30f                      ; 150 um of wire from the logic
Vsrc src 0 pulse(0 {vdd} {tinj} 50p 50p {tref/2-50p} {tref})
Rsrc src ref_in 50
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
Vt3 tail3 0 {t3*vdd}
Vt2 tail2 0 {t2*vdd}
Vt1 tail1 0 {t1*vdd}
Vt0 tail0 0 {t0*vdd}
Xbias hi vbn vbp icml vdd vss bias_beta
Xvco a1 b1 a2 b2 vbn vbp mode_hi coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 hi sat_ok vdd vss vco
Xinj ref_in a1 b1 a2 b2 inj_en vss mode_hi ref_clk vdd vss ref_buf_inj
* start-up kick, 30 ps of 2 mA into the tanks in the wanted mode's pattern
Ik1  b1 a1 pulse(0 2m 50p 10p 10p 30p 1)
Ik2h a2 b2 pulse(0 {2m*mode} 50p 10p 10p 30p 1)
Ik2l b2 a2 pulse(0 {2m*(1-mode)} 50p 10p 10p 30p 1)
Cref ref_clk vss 30f                  ; 100 um x 0.2 fF/um + bbpd and div_tspc_4 inputs
Cla1 a1 vss 22f
Clb1 b1 vss 22f
Cla2 a2 vss 22f
Clb2 b2 vss 22f
.options method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
save v(a1) v(b1) v(a2) v(b2) v(xinj.gnb1) v(sat_ok) v(xvco.xcore.gp1) v(xvco.xcore.gn1) v(xvco.xcore.sn1) v(xvco.xcore.gp2) v(xvco.xcore.gn2) v(xvco.xcore.sn2) @n.xvco.xcore.xmp1.nsg13_lv_pmos[vth] @n.xvco.xcore.xmn1.nsg13_lv_nmos[vth] @n.xvco.xcore.xmp2.nsg13_lv_pmos[vth] @n.xvco.xcore.xmn2.nsg13_lv_nmos[vth]
run
wrdata tank.txt v(a1) v(b1) v(a2) v(b2) v(xinj.gnb1) v(sat_ok) v(xvco.xcore.gp1) v(xvco.xcore.gn1) v(xvco.xcore.sn1) v(xvco.xcore.gp2) v(xvco.xcore.gn2) v(xvco.xcore.sn2) @n.xvco.xcore.xmp1.nsg13_lv_pmos[vth] @n.xvco.xcore.xmn1.nsg13_lv_nmos[vth] @n.xvco.xcore.xmp2.nsg13_lv_pmos[vth] @n.xvco.xcore.xmn2.nsg13_lv_nmos[vth]
echo "done = 1"
quit
.endc
.end
