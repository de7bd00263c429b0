* bench: div2_cml at 6.0 and 4.0 GHz at the VCO's running swing
* At 0.4, 0.3, 0.28 and 0.2 V peak differential: division, out duty and levels, delay, input
* stage and slave swings, power, and the input admittance of each tank node.
* Tank 1 stand-in: a differential sine around 0.65 V through 50 ohm a side. icml, from bias_beta
* on its own supply. out: 8 fF of wire and a div_tspc_812 (sel12 high) on its own supply.
* The divider starts by itself (its 2 % load offset); start_ns is when out first rises.
* Input admittance of node tp: Y = I1 / V1 from the fundamentals of i(Vsp) and v(tp) over 8 input
* cycles: cin_p_ff = Im(Y) / w, gin_p_us = Re(Y); likewise tn.
.include header.spice
.include cells.spice
.param vcm=0.65
Vdut vdd_dut 0 {vdd}
Vlog vdd_log 0 {vdd}
Vb vdd_b 0 {vdd}
XB vdd_b vbn vbp icml vdd_b 0 bias_beta
Cwc icml 0 40f
Vsrcp sp 0 SIN({vcm} 0.2 6.0e9)
Vsrcn sn 0 SIN({vcm} -0.2 6.0e9)
Rsp sp sp1 50
Rsn sn sn1 50
Vsp sp1 tp 0
Vsn sn1 tn 0
Xd tp tn icml out vdd_dut 0 div2_cml
Cw out 0 8f
X812 out vdd_log dclk vdd_log 0 div_tspc_812
Cl dclk 0 30f
.ic v(x812.y0)={vdd} v(x812.s)={vdd} v(x812.y2)=0
.control
save tp tn out xd.sx xd.sy xd.ck xd.ckb xd.ca xd.cb i(vdut) i(vsp) i(vsn) vdd_dut icml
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
  let tstop = 30*tin
  tran $&tstep $&tstop
  let vh = v(vdd_dut)[0]/2
  let t0 = 18*tin
  let t1 = t0 + 8*tin
  meas tran tstart when v(out)=vh rise=1
  let start_ns = tstart*1e9
  * out period and duty over one period after 18 input cycles; levels over 8 cycles
  meas tran to1 when v(out)=vh rise=1 from=t0
  meas tran to2 when v(out)=vh rise=2 from=t0
  meas tran tof when v(out)=vh fall=1 from=to1
  let per_ratio = (to2 - to1)/tin
  let duty_pct = 100*(tof - to1)/(to2 - to1)
  meas tran omax max v(out) from=t0 to=t1
  meas tran omin min v(out) from=t0 to=t1
  let out_hi_pct = 100*omax/v(vdd_dut)[0]
  let out_lo_pct = 100*omin/v(vdd_dut)[0]
  * delay: out rising <- the last rise of tp over tn before the slave's crossing before it
  meas tran tsx when v(xd.sx)=v(xd.sy) rise=last from=t0 to=to2
  meas tran tinx when v(tn)=v(tp) rise=last from=0 to=tsx
  let dly_ps = (to2 - tinx)*1e12
  * input stage (in) and clock (ck) swings, differential peak to peak; slave swing, single-ended
  let ckd = v(xd.ck) - v(xd.ckb)
  meas tran ckmax max ckd from=t0 to=t1
  meas tran ckmin min ckd from=t0 to=t1
  let ck_mvppd = (ckmax - ckmin)*1e3
  let cad = v(xd.ca) - v(xd.cb)
  meas tran camax max cad from=t0 to=t1
  meas tran camin min cad from=t0 to=t1
  let in_mvppd = (camax - camin)*1e3
  meas tran sxmax max v(xd.sx) from=t0 to=t1
  meas tran sxmin min v(xd.sx) from=t0 to=t1
  let slave_mv = (sxmax - sxmin)*1e3
  meas tran idut avg i(vdut) from=t0 to=t1
  let p_uw = -idut*v(vdd_dut)[0]*1e6
  * input admittance per node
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
  meas tran icml_v avg v(icml) from=t0 to=t1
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
  echo {$pre}_start_ns = $&start_ns
  echo {$pre}_period_over_tin = $&per_ratio
  echo {$pre}_duty_pct = $&duty_pct
  echo {$pre}_out_hi_pct = $&out_hi_pct
  echo {$pre}_out_lo_pct = $&out_lo_pct
  echo {$pre}_delay_ps = $&dly_ps
  echo {$pre}_in_mvppd = $&in_mvppd
  echo {$pre}_ck_mvppd = $&ck_mvppd
  echo {$pre}_slave_mv = $&slave_mv
  echo {$pre}_power_uw = $&p_uw
  echo {$pre}_cin_p_ff = $&cin_p_ff
  echo {$pre}_cin_n_ff = $&cin_n_ff
  echo {$pre}_gin_p_us = $&gin_p_us
  echo {$pre}_gin_n_us = $&gin_n_us
  echo {$pre}_icml_v = $&icml_v
  let k = k + 1
end
quit
.endc
.end
