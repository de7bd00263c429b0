* bench: div2_cml at 6.0 GHz then 4.0 GHz -- division, out duty, delay, power, input capacitance
* Tank 1 stand-in: ideal differential sine, 0.9 V peak differential (0.45 V a side) around a
* 0.6 V common mode (vdd/2); 0.8 V peak differential is checked in div_cml_fmax.
* icml: an ideal 50 uA into a 4u/0.5u diode (doc/ports.md, bias_beta's output stage).
* out load: 8 fF (40 um of wire at 0.2 fF/um) and a div_tspc_812 (sel12 high) on its own supply.
* No initial condition on the divider: it starts by itself from the operating point (its 2 %
* load offset); start_ns reports when out first rises. The 812's Johnson state is set (.ic).
.include header.spice
.include cells.spice
.param fin=6.0e9 amp=0.45 vcm=0.6
Vdut vdd_dut 0 {vdd}
Vlog vdd_log 0 {vdd}
Vinp inp 0 SIN({vcm} {amp} {fin})
Vinn inn 0 SIN({vcm} {-amp} {fin})
Ib vdd_log icml 50u
XMb icml icml 0 0 sg13_lv_nmos w=4u l=0.5u
Xd inp inn icml out vdd_dut 0 div2_cml
Cw out 0 8f
X812 out vdd_log dclk vdd_log 0 div_tspc_812
Cl dclk 0 30f
.ic v(x812.y0)={vdd} v(x812.s)={vdd} v(x812.y2)=0
.control
save inp inn out xd.sx xd.sy xd.gp i(vdut) i(vinp) i(vinn) vdd_dut
let k = 0
while k < 2
  if k = 0
    let f = 6.0e9
    * 30 input cycles, 0.8 ps steps (208 a cycle)
    tran 0.8p 5n
  else
    let f = 4.0e9
    alter @vinp[sin] = [ 0.6 0.45 4.0e9 ]
    alter @vinn[sin] = [ 0.6 -0.45 4.0e9 ]
    tran 1.2p 7.5n
  end
  let tin = 1/f
  let vh = v(vdd_dut)[0]/2
  let t0 = 18*tin
  meas tran tstart when v(out)=vh rise=1
  let start_ns = tstart*1e9
  * out period and duty over one period after 18 input cycles
  meas tran to1 when v(out)=vh rise=1 from=t0
  meas tran to2 when v(out)=vh rise=2 from=t0
  meas tran tof when v(out)=vh fall=1 from=to1
  let per_ratio = (to2 - to1)/tin
  let duty_pct = 100*(tof - to1)/(to2 - to1)
  * delay: out rising <- the slave's last rising crossing (sx over sy; out follows sx) before it
  * <- the last rise of inn over inp (the slave's clock edge) before that
  meas tran tsx when v(xd.sx)=v(xd.sy) rise=last from=t0 to=to2
  meas tran tinx when v(inn)=v(inp) rise=last from=0 to=tsx
  let dly_in_to_slave_ps = (tsx - tinx)*1e12
  let dly_slave_to_out_ps = (to2 - tsx)*1e12
  * slave swing (single-ended, peak to peak) over 8 input cycles
  meas tran sxmax max v(xd.sx) from=t0 to=t0+8*tin
  meas tran sxmin min v(xd.sx) from=t0 to=t0+8*tin
  let slave_swing_mv = (sxmax - sxmin)*1e3
  * clock-gate swing (single-ended peak to peak) after the coupling
  meas tran gpmax max v(xd.gp) from=t0 to=t0+8*tin
  meas tran gpmin min v(xd.gp) from=t0 to=t0+8*tin
  let gate_swing_mv = (gpmax - gpmin)*1e3
  * power over 8 input cycles
  meas tran idut avg i(vdut) from=t0 to=t0+8*tin
  let p_uw = -idut*v(vdd_dut)[0]*1e6
  * input capacitance per node: fundamental of the current into inp, in quadrature with the sine
  let w = 2*pi*f
  let iqp = -i(vinp)*cos(w*time)
  let iip = -i(vinp)*sin(w*time)
  let iqn = -i(vinn)*cos(w*time)
  meas tran qp integ iqp from=t0 to=t0+8*tin
  meas tran gp_ integ iip from=t0 to=t0+8*tin
  meas tran qn integ iqn from=t0 to=t0+8*tin
  let cin_p_ff = 2*qp/(8*tin)/(w*0.45)*1e15
  let cin_n_ff = -2*qn/(8*tin)/(w*0.45)*1e15
  let gin_p_us = 2*gp_/(8*tin)/0.45*1e6
  if k = 0
    echo "hi_start_ns = $&start_ns"
    echo "hi_out_period_over_tin = $&per_ratio"
    echo "hi_out_duty_pct = $&duty_pct"
    echo "hi_dly_in_to_slave_ps = $&dly_in_to_slave_ps"
    echo "hi_dly_slave_to_out_ps = $&dly_slave_to_out_ps"
    echo "hi_slave_swing_mv = $&slave_swing_mv"
    echo "hi_gate_swing_mv = $&gate_swing_mv"
    echo "hi_power_uw = $&p_uw"
    echo "hi_cin_p_ff = $&cin_p_ff"
    echo "hi_cin_n_ff = $&cin_n_ff"
    echo "hi_gin_p_us = $&gin_p_us"
  else
    echo "lo_start_ns = $&start_ns"
    echo "lo_out_period_over_tin = $&per_ratio"
    echo "lo_out_duty_pct = $&duty_pct"
    echo "lo_dly_in_to_slave_ps = $&dly_in_to_slave_ps"
    echo "lo_dly_slave_to_out_ps = $&dly_slave_to_out_ps"
    echo "lo_slave_swing_mv = $&slave_swing_mv"
    echo "lo_gate_swing_mv = $&gate_swing_mv"
    echo "lo_power_uw = $&p_uw"
    echo "lo_cin_p_ff = $&cin_p_ff"
    echo "lo_cin_n_ff = $&cin_n_ff"
    echo "lo_gin_p_us = $&gin_p_us"
  end
  let k = k + 1
end
quit
.endc
.end
