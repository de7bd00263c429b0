* bench: div_tspc_812 -- ratio, duty, ck -> out delay and power, /12 at 3.0 GHz then /8 at 2.0 GHz
* ck: ideal rail-to-rail square standing in for div2_cml's out (0 to vdd, 30 ps edges, 50 %).
* out load: 30 fF (100 um of wire at 0.2 fF/um = 20 fF, plus bbpd and div_tspc_4 inputs, 10 fF).
* Known start: Johnson state 000 (y0 = 1, s = 1, y2 = 0).
.include header.spice
.include cells.spice
.param fck=3.0e9 tck={1/fck}
Vdut vdd_dut 0 {vdd}
Vsel sel12 0 {vdd}
Vck  ck0 0 PULSE(0 {vdd} 0.5n 30p 30p {tck/2-30p} {tck})
Rck  ck0 ck 50
Xd ck sel12 out vdd_dut 0 div_tspc_812
Cout out 0 30f
.ic v(xd.y0)={vdd} v(xd.s)={vdd} v(xd.y2)=0 v(xd.p)={vdd}
.control
save ck out xd.ck2 i(vdut) vdd_dut
let hi = 1
while hi >= 0
  if hi = 1
    * /12 at 3.0 GHz: 5 output periods; 1.5 ps steps (222 a ck cycle)
    tran 1.5p 20.5n
    let tcyc = 4e-9
  else
    alter vsel dc = 0
    let vv = v(vdd_dut)[0]
    alter @vck[pulse] = [ 0 $&vv 0.5n 30p 30p 220p 500p ]
    tran 1.5p 20.5n
  end
  let vh = v(vdd_dut)[0]/2
  meas tran tr1 when v(out)=vh rise=2
  meas tran tr2 when v(out)=vh rise=3
  meas tran tf1 when v(out)=vh fall=1 from=tr1
  let per_ns = (tr2 - tr1)*1e9
  let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  * delay: out edge <- the ck2 rising edge before it <- the ck rising edge before that
  meas tran tc2r when v(xd.ck2)=vh rise=last from=0 to=tr2
  meas tran tckr when v(ck)=vh rise=last from=0 to=tc2r
  meas tran tc2f when v(xd.ck2)=vh rise=last from=0 to=tf1
  meas tran tckf when v(ck)=vh rise=last from=0 to=tc2f
  let dly_rise_ps = (tr2 - tckr)*1e12
  let dly_fall_ps = (tf1 - tckf)*1e12
  let ck_to_ck2_ps = (tc2r - tckr)*1e12
  meas tran idut avg i(vdut) from=tr1 to=tr2
  let p_uw = -idut*v(vdd_dut)[0]*1e6
  if hi = 1
    echo "hi_period_ns = $&per_ns"
    echo "hi_duty_pct = $&duty_pct"
    echo "hi_ck_to_out_rise_ps = $&dly_rise_ps"
    echo "hi_ck_to_out_fall_ps = $&dly_fall_ps"
    echo "hi_ck_to_ck2_ps = $&ck_to_ck2_ps"
    echo "hi_power_uw = $&p_uw"
  else
    echo "lo_period_ns = $&per_ns"
    echo "lo_duty_pct = $&duty_pct"
    echo "lo_ck_to_out_rise_ps = $&dly_rise_ps"
    echo "lo_ck_to_out_fall_ps = $&dly_fall_ps"
    echo "lo_ck_to_ck2_ps = $&ck_to_ck2_ps"
    echo "lo_power_uw = $&p_uw"
  end
  let hi = hi - 1
end
quit
.endc
.end
