* bench: outbuf_cml at 6.0 GHz then 4.0 GHz -- differential swing, duty error, delay, power, input capacitance
* Tank 2 stand-in: ideal differential sine, 0.9 V peak differential (0.45 V a side) around a
* 0.6 V common mode (vdd/2). icml: an ideal 50 uA into a 4u/0.5u diode (doc/ports.md).
* Load per side: 40 fF serializer input + 100 um of wire at 0.2 fF/um = 60 fF (architecture, wire loads).
.include header.spice
.include cells.spice
.param fin=6.0e9 amp=0.45 vcm=0.6
Vdut vdd_dut 0 {vdd}
Vb vdd_b 0 {vdd}
Vinp inp 0 SIN({vcm} {amp} {fin})
Vinn inn 0 SIN({vcm} {-amp} {fin})
Ib vdd_b icml 50u
XMb icml icml 0 0 sg13_lv_nmos w=4u l=0.5u
Xd inp inn icml outp outn vdd_dut 0 outbuf_cml
Clp outp 0 60f
Cln outn 0 60f
.control
save inp inn outp outn i(vdut) i(vinp) i(vinn) vdd_dut
let k = 0
while k < 2
  if k = 0
    let f = 6.0e9
    * 24 input cycles, 0.8 ps steps (208 a cycle)
    tran 0.8p 4n
  else
    let f = 4.0e9
    alter @vinp[sin] = [ 0.6 0.45 4.0e9 ]
    alter @vinn[sin] = [ 0.6 -0.45 4.0e9 ]
    tran 1.2p 6n
  end
  let tin = 1/f
  let t0 = 12*tin
  let t1 = t0 + 8*tin
  let vd = v(outp) - v(outn)
  meas tran vdmax max vd from=t0 to=t1
  meas tran vdmin min vd from=t0 to=t1
  let swing_mvppd = (vdmax - vdmin)*1e3
  meas tran tr1 when vd=0 rise=1 from=t0
  meas tran tf1 when vd=0 fall=1 from=tr1
  meas tran tr2 when vd=0 rise=2 from=t0
  let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  let duty_err_pct = abs(duty_pct - 50)
  * delay: output crossing <- the input's last rising crossing before it
  meas tran tix when v(inp)=v(inn) rise=last from=0 to=tr2
  let dly_ps = (tr2 - tix)*1e12
  meas tran cmavg avg v(outp) from=t0 to=t1
  meas tran idut avg i(vdut) from=t0 to=t1
  let p_uw = -idut*v(vdd_dut)[0]*1e6
  let w = 2*pi*f
  let iqp = -i(vinp)*cos(w*time)
  let iqn = -i(vinn)*cos(w*time)
  meas tran qp integ iqp from=t0 to=t1
  meas tran qn integ iqn from=t0 to=t1
  let cin_p_ff = 2*qp/(8*tin)/(w*0.45)*1e15
  let cin_n_ff = -2*qn/(8*tin)/(w*0.45)*1e15
  if k = 0
    echo "hi_swing_mvppd = $&swing_mvppd"
    echo "hi_duty_pct = $&duty_pct"
    echo "hi_duty_err_pct = $&duty_err_pct"
    echo "hi_delay_ps = $&dly_ps"
    echo "hi_out_cm_v = $&cmavg"
    echo "hi_power_uw = $&p_uw"
    echo "hi_cin_p_ff = $&cin_p_ff"
    echo "hi_cin_n_ff = $&cin_n_ff"
  else
    echo "lo_swing_mvppd = $&swing_mvppd"
    echo "lo_duty_pct = $&duty_pct"
    echo "lo_duty_err_pct = $&duty_err_pct"
    echo "lo_delay_ps = $&dly_ps"
    echo "lo_out_cm_v = $&cmavg"
    echo "lo_power_uw = $&p_uw"
    echo "lo_cin_p_ff = $&cin_p_ff"
    echo "lo_cin_n_ff = $&cin_n_ff"
  end
  let k = k + 1
end
quit
.endc
.end
