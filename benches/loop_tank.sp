* bench: the tank deck of the loop, every device that touches the tanks, to place the codes
* benches/levels/tank.sp with the tank-side input stages of div2_cml (tank 1) and outbuf_cml
* (tank 2); the tail code from DC sources, which the amplitude search (benches/loop.py) steps from
* the control block as rtl/ditmo_ampcal.sv steps it. Run by benches/loop.py, which writes the
* .param line and reads the waveforms it writes.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.include benches/levels/tank.sp
.param PARAMS
*IC

Vdd vdd 0 {vdd}
* a 30 ps, 2 mA kick into both tanks in the wanted mode's pattern starts the oscillation
Ik1 b1 a1 pulse(0 2m {tkick} 10p 10p 30p 1)
Ik2 a2 b2 pulse(0 {4m * mode_hi - 2m} {tkick} 10p 10p 30p 1)
* reference: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm
Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {2n - 50p} 4n)
Rref ref_src ref_in 50
* inj_en rises while the reference is low
Vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj + 50p} {vdd * inj})
Vskip skip 0 0
Vmode mode_hi 0 {vdd * mode_hi}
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

Xtank ref_in inj_en skip mode_hi vco_en bias_en coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ tail3 tail2 tail1 tail0 sat_ok ref_clk a1 b1 a2 b2 icml vdd 0 ditmo_tank
* the blocks' own input stages on their tanks
Xin1 a1 b1 icml in1p in1n vdd 0 div2_cml_in
Xin2 a2 b2 icml in2p in2n vdd 0 outbuf_cml_in
Cref ref_clk 0 30f

* tail code and enable from DC sources
Vt3 tail3 0 {vdd * t3}
Vt2 tail2 0 {vdd * t2}
Vt1 tail1 0 {vdd * t1}
Vt0 tail0 0 {vdd * t0}
Ven vco_en 0 {vdd}

.tran {tstep} {tstop} 0 {tstep}
.options method=trap xtrtol=7
.control
save v(a1) v(b1) v(a2) v(b2) v(sat_ok) v(tail3) v(tail2) v(tail1) v(tail0) v(vco_en) i(vdd)
+ SLOW_NODES
run
let vtank1 = v(a1) - v(b1)
let vtank2 = v(a2) - v(b2)
let vcm1 = (v(a1) + v(b1)) / 2
let vcm2 = (v(a2) + v(b2)) / 2
let idd = -i(vdd)
wrdata tank1.txt vtank1
wrdata tank2.txt vtank2
wrdata tank_cm.txt vcm1 vcm2
wrdata supply.txt idd
wrdata tail.txt v(tail3) v(tail2) v(tail1) v(tail0) v(vco_en) v(sat_ok)
wrdata slow.txt SLOW_NODES
quit
.endc
.end
