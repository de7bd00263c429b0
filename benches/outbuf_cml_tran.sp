* bench: outbuf_cml at 6.0 and 4.0 GHz at the VCO's running swing
* At 0.4, 0.3, 0.28 and 0.2 V peak differential: differential swing and duty error at the
* serializer, delay, power, input admittance.
* Tank 2 stand-in: a differential sine around 0.65 V through 50 ohm a side. icml from bias_beta on
* its own supply. Load per side: 40 fF serializer input + 100 um of wire at 0.2 fF/um = 60 fF.
* Duty: of outp - outn over one output period after 16 input cycles; duty_err_pct = |duty - 50|.
* Input admittance of node tp: Y = I1 / V1 from the fundamentals of i(Vsp) and v(tp) over 8 input
* cycles: cin_p_ff = Im(Y) / w, gin_p_us = Re(Y); likewise tn.
.include header.spice
.include cells.spice
.param vcm=0.65
Vdut vdd_dut 0 {vdd}
Vb vdd_b 0 {vdd}
XB vdd_b vbn vbp icml vdd_b 0 bias_beta
Cwc icml 0 40f
Vsrcp sp 0 SIN({vcm} 0.2 6.0e9)
Vsrcn sn 0 SIN({vcm} -0.2 6.0e9)
Rsp sp sp1 50
Rsn sn sn1 50
Vsp sp1 tp 0
Vsn sn1 tn 0
Xd tp tn icml outp outn vdd_dut 0 outbuf_cml
Clp outp 0 60f
Cln outn 0 60f
.control
save tp tn outp outn xd.dp xd.dn i(vdut) i(vsp) i(vsn) vdd_dut
let k = 0
while k < 8
  if k = 0
    let f = 6.0e9
    let a = 0.2
  end
  if k = 1
    let f = 6.0e9
    let a = 0.15
  end
  if k = 2
    let f = 4.0e9
    let a = 0.2
  end
  if k = 3
    let f = 4.0e9
    let a = 0.15
  end
  if k = 4
    let f = 6.0e9
    let a = 0.14
  end
  if k = 5
    let f = 4.0e9
    let a = 0.14
  end
  if k = 6
    let f = 6.0e9
    let a = 0.1
  end
  if k = 7
    let f = 4.0e9
    let a = 0.1
  end
  let am = -a
  alter @vsrcp[sin] = [ 0.65 $&a $&f ]
  alter @vsrcn[sin] = [ 0.65 $&am $&f ]
  let tin = 1/f
  let tstep = tin/200
  let tstop = 24*tin
  tran $&tstep $&tstop
  let t0 = 16*tin
  let t1 = t0 + 8*tin
  let vd = v(outp) - v(outn)
  meas tran vdmax max vd from=t0 to=t1
  meas tran vdmin min vd from=t0 to=t1
  let swing_mvppd = (vdmax - vdmin)*1e3
  meas tran tr1 when vd=0 rise=1 from=t0
  meas tran tf1 when vd=0 fall=1 from=tr1
  meas tran tr2 when vd=0 rise=1 from=tf1
  let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  let duty_err_pct = abs(duty_pct - 50)
  let per_ratio = (tr2 - tr1)/tin
  * delay: output crossing <- the input's last rising crossing before it
  meas tran tix when v(tp)=v(tn) rise=last from=0 to=tr2
  let delay_ps = (tr2 - tix)*1e12
  let dd = v(xd.dp) - v(xd.dn)
  meas tran ddmax max dd from=t0 to=t1
  meas tran ddmin min dd from=t0 to=t1
  let drv_mvppd = (ddmax - ddmin)*1e3
  meas tran cmavg avg v(outp) from=t0 to=t1
  meas tran idut avg i(vdut) from=t0 to=t1
  let p_uw = -idut*v(vdd_dut)[0]*1e6
  let w = 2*pi*f
  let cw = cos(w*time)
  let sw = sin(w*time)
  let ipc = i(vsp)*cw
  let ips = i(vsp)*sw
  let vpc = v(tp)*cw
  let vps = v(tp)*sw
  let inc = i(vsn)*cw
  let ins = i(vsn)*sw
  let vnc = v(tn)*cw
  let vns = v(tn)*sw
  meas tran a1 integ ipc from=t0 to=t1
  meas tran a2 integ ips from=t0 to=t1
  meas tran a3 integ vpc from=t0 to=t1
  meas tran a4 integ vps from=t0 to=t1
  meas tran b1 integ inc from=t0 to=t1
  meas tran b2 integ ins from=t0 to=t1
  meas tran b3 integ vnc from=t0 to=t1
  meas tran b4 integ vns from=t0 to=t1
  let vp2 = a3*a3 + a4*a4
  let vn2 = b3*b3 + b4*b4
  let gin_p_us = (a1*a3 + a2*a4)/vp2*1e6
  let cin_p_ff = (a1*a4 - a2*a3)/vp2/w*1e15
  let gin_n_us = (b1*b3 + b2*b4)/vn2*1e6
  let cin_n_ff = (b1*b4 - b2*b3)/vn2/w*1e15
  if k = 0
    set pre = "hi"
  end
  if k = 1
    set pre = "hi03"
  end
  if k = 2
    set pre = "lo"
  end
  if k = 3
    set pre = "lo03"
  end
  if k = 4
    set pre = "hi028"
  end
  if k = 5
    set pre = "lo028"
  end
  if k = 6
    set pre = "hi020"
  end
  if k = 7
    set pre = "lo020"
  end
  echo {$pre}_swing_mvppd = $&swing_mvppd
  echo {$pre}_duty_pct = $&duty_pct
  echo {$pre}_duty_err_pct = $&duty_err_pct
  echo {$pre}_period_over_tin = $&per_ratio
  echo {$pre}_delay_ps = $&delay_ps
  echo {$pre}_drv_mvppd = $&drv_mvppd
  echo {$pre}_out_cm_v = $&cmavg
  echo {$pre}_power_uw = $&p_uw
  echo {$pre}_cin_p_ff = $&cin_p_ff
  echo {$pre}_cin_n_ff = $&cin_n_ff
  echo {$pre}_gin_p_us = $&gin_p_us
  echo {$pre}_gin_n_us = $&gin_n_us
  let k = k + 1
end
quit
.endc
.end
