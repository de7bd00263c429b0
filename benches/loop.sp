* bench: the whole transistor loop of Ditmo at one corner, the tracking filter in d_cosim
* Every analog block in transistors (benches/levels/ditmo_loop.sp), the tracking filter
* (rtl/ditmo_track.sv) in d_cosim, the serializer load on the output. Run by benches/loop.py,
* which writes the .param line (codes, mode, injection on or off, step and stop time) and reads
* the waveforms it writes.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.include benches/levels/tank.sp
.include benches/levels/ditmo_loop.sp
.param PARAMS
* initial conditions of the VCO's slow nodes (gate RC networks, tail capacitors) from the end of
* the amplitude calibration run, written by benches/loop.py; they shorten only the start-up
*IC

Vdd vdd 0 {vdd}
* the transient starts from the operating point; a 30 ps, 2 mA kick into both tanks in the wanted
* mode's pattern starts the oscillation (high mode: a1 with b2; low mode: a1 with a2)
Ik1 xloop.b1 xloop.a1 pulse(0 2m 50p 10p 10p 30p 1)
Ik2 xloop.a2 xloop.b2 pulse(0 {4m * mode_hi - 2m} 50p 10p 10p 30p 1)
* reference: 0 to vdd square wave, 50 ps edges, 50 % duty, through 50 ohm; benches/loop.py writes
* its edges as a PWL (the first injected edge placed at the lock phase, a phase step)
Vref ref_src 0 REF_SOURCE
Rref ref_src ref_in 50
* inj_en rises while the reference is low
Vinj inj_en 0 pwl(0 0 {tinj} 0 {tinj + 50p} {vdd * inj})
Vskip skip 0 0
Vmode mode_hi 0 {vdd * mode_hi}
Ven vco_en 0 {vdd}
Vben bias_en 0 {vdd}
Vc4 coarse4 0 {vdd * c4}
Vc3 coarse3 0 {vdd * c3}
Vc2 coarse2 0 {vdd * c2}
Vc1 coarse1 0 {vdd * c1}
Vc0 coarse0 0 {vdd * c0}
Vdc4 dtc_c4 0 {vdd * dc4}
Vdc3 dtc_c3 0 {vdd * dc3}
Vdc2 dtc_c2 0 {vdd * dc2}
Vdc1 dtc_c1 0 {vdd * dc1}
Vdc0 dtc_c0 0 {vdd * dc0}
Vdf5 dtc_f5 0 {vdd * df5}
Vdf4 dtc_f4 0 {vdd * df4}
Vdf3 dtc_f3 0 {vdd * df3}
Vdf2 dtc_f2 0 {vdd * df2}
Vdf1 dtc_f1 0 {vdd * df1}
Vdf0 dtc_f0 0 {vdd * df0}

Xloop ref_in inj_en skip mode_hi vco_en bias_en coarse4 coarse3 coarse2 coarse1 coarse0
+ fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0
+ tail3 tail2 tail1 tail0 sat_ok
+ ref_clk div_clk clk_lg dq1 dq0 bb_late win_early win_late outp outn vdd 0 ditmo_loop
* the calibrated tail code, held (the amplitude calibration found it in the tank deck)
Vt3 tail3 0 {vdd * t3}
Vt2 tail2 0 {vdd * t2}
Vt1 tail1 0 {vdd * t1}
Vt0 tail0 0 {vdd * t0}

* serializer input: 40 fF a side plus 100 um of wire at 0.2 fF/um
Cser_p outp 0 60f
Cser_n outn 0 60f

*COSIM_BEGIN
* the tracking filter in d_cosim (benches/cosim/README.md): reset falls at 0.1 ns (d_cosim sees
* no edge in a level held from time 0), so the placed split code, the reset value, reaches the
* banks from 0.1 ns; it is held over the first clk_lg edges, then the code is loaded (load) and
* tracking enabled (en) or frozen.
Vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 150p 0 {trst} 0 {trst + 50p} {vdd})
Vload load 0 pwl(0 {vdd} {tload} {vdd} {tload + 50p} 0)
Vten en 0 {vdd * track}
Vci6 ci6 0 {vdd * s6}
Vci5 ci5 0 {vdd * s5}
Vci4 ci4 0 {vdd * s4}
Vci3 ci3 0 {vdd * s3}
Vci2 ci2 0 {vdd * s2}
Vci1 ci1 0 {vdd * s1}
Vci0 ci0 0 {vdd * s0}
.model adc_lg adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ain [clk_lg rst_n en bb_late load ci6 ci5 ci4 ci3 ci2 ci1 ci0]
+ [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] adc_lg
.model ditmo_track_cosim d_cosim simulation="ivlng" sim_args=["ditmo_track.vvp"] delay=10p
Atrack [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_fa5 d_fa4 d_fa3 d_fa2 d_fa1 d_fa0 d_fb5 d_fb4 d_fb3 d_fb2 d_fb1 d_fb0
+ d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] ditmo_track_cosim
* 0.5 ns edges on the bank bits: a 50 ps step into the fine bank's bit inverters stops the
* transient (time step too small at a bit node); the code moves at most once in 4 us
.model dac_lg dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=500p t_fall=500p)
Aout [d_fa5 d_fa4 d_fa3 d_fa2 d_fa1 d_fa0 d_fb5 d_fb4 d_fb3 d_fb2 d_fb1 d_fb0
+ d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ s6 s5 s4 s3 s2 s1 s0] dac_lg

*COSIM_END
.tran {tstep} {tstop} 0 {tstep}
.options method=trap xtrtol=7
* xtrtol: the XSPICE bridges and d_cosim would cut trtol to 1 and add 60 % more time points
* (1031 rejected of 7000 in a 12 ns smoke run at tt); 7 is ngspice's own default for the analog part
.control
save v(xloop.a1) v(xloop.b1) v(xloop.a2) v(xloop.b2) v(outp) v(outn) v(ref_clk) v(div_clk)
+ v(bb_late) v(win_early) v(win_late) v(clk_lg) i(vdd) v(sat_ok) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
+ SLOW_NODES v(xloop.xpd.clk) v(xloop.xpd.dm) v(xloop.xpd.dmb)
+ v(xloop.xtank.xinj.x) v(xloop.xtank.xinj.er)

run
let vtank1 = v(xloop.a1) - v(xloop.b1)
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata tank1.txt vtank1
let vcm1 = (v(xloop.a1) + v(xloop.b1)) / 2
wrdata tank_cm.txt vcm1
wrdata out.txt vout
wrdata clocks.txt v(ref_clk) v(div_clk)
wrdata decisions.txt v(bb_late) v(win_early) v(win_late) v(clk_lg)
wrdata supply.txt idd
wrdata code.txt v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
wrdata slow.txt SLOW_NODES
wrdata sat.txt v(sat_ok)
wrdata sampler.txt v(xloop.xpd.clk) v(xloop.xpd.dm) v(xloop.xpd.dmb)
* the injector's pulse: on from x rising to er rising (analog/ref_buf_inj.sp)
wrdata inj.txt v(xloop.xtank.xinj.x) v(xloop.xtank.xinj.er)
quit
.endc
.end
