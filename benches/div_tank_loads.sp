* bench: what the CML inputs put on the tank nodes
* Capacitance and conductance per node at 6.0 and 4.0 GHz of div2_cml, outbuf_cml and the dummy
* input stages div2_cml_in and outbuf_cml_in (outputs on their own loads only), all biased by
* bias_beta; and each tank's total: tank 1 = div2_cml + outbuf_cml_in, tank 2 = outbuf_cml +
* div2_cml_in.
* Each block has its own differential sine at the running swing (0.4 V peak differential) around
* 0.65 V through 50 ohm a side. Y = I1 / V1 of the p node from the fundamentals over 8 cycles.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
XB vdd vbn vbp icml vdd 0 bias_beta
Cwc icml 0 40f
V1 s1 0 SIN(0.65 0.2 6.0e9)
V1n s1n 0 SIN(0.65 -0.2 6.0e9)
V2 s2 0 SIN(0.65 0.2 6.0e9)
V2n s2n 0 SIN(0.65 -0.2 6.0e9)
V3 s3 0 SIN(0.65 0.2 6.0e9)
V3n s3n 0 SIN(0.65 -0.2 6.0e9)
V4 s4 0 SIN(0.65 0.2 6.0e9)
V4n s4n 0 SIN(0.65 -0.2 6.0e9)
R1 s1 r1 50
R1n s1n i1n 50
R2 s2 r2 50
R2n s2n i2n 50
R3 s3 r3 50
R3n s3n i3n 50
R4 s4 r4 50
R4n s4n i4n 50
Vi1 r1 i1p 0
Vi2 r2 i2p 0
Vi3 r3 i3p 0
Vi4 r4 i4p 0
X1 i1p i1n icml o1 vdd 0 div2_cml
X2 i2p i2n icml d2p d2n vdd 0 div2_cml_in
X3 i3p i3n icml o3p o3n vdd 0 outbuf_cml
X4 i4p i4n icml d4p d4n vdd 0 outbuf_cml_in
C1 o1 0 8f
C3p o3p 0 60f
C3n o3n 0 60f
.control
save i1p i2p i3p i4p i(vi1) i(vi2) i(vi3) i(vi4)
let k = 0
while k < 2
  if k = 0
    let f = 6.0e9
    set pre = "hi"
  else
    let f = 4.0e9
    set pre = "lo"
    alter @v1[sin] = [ 0.65 0.2 4.0e9 ]
    alter @v1n[sin] = [ 0.65 -0.2 4.0e9 ]
    alter @v2[sin] = [ 0.65 0.2 4.0e9 ]
    alter @v2n[sin] = [ 0.65 -0.2 4.0e9 ]
    alter @v3[sin] = [ 0.65 0.2 4.0e9 ]
    alter @v3n[sin] = [ 0.65 -0.2 4.0e9 ]
    alter @v4[sin] = [ 0.65 0.2 4.0e9 ]
    alter @v4n[sin] = [ 0.65 -0.2 4.0e9 ]
  end
  let tin = 1/f
  let tstep = tin/200
  let tstop = 20*tin
  tran $&tstep $&tstop
  let t0 = 12*tin
  let t1 = t0 + 8*tin
  let w = 2*pi*f
  let cw = cos(w*time)
  let sw = sin(w*time)
  let j = 1
  while j <= 4
    if j = 1
      let ii = i(vi1)
      let vv = v(i1p)
    end
    if j = 2
      let ii = i(vi2)
      let vv = v(i2p)
    end
    if j = 3
      let ii = i(vi3)
      let vv = v(i3p)
    end
    if j = 4
      let ii = i(vi4)
      let vv = v(i4p)
    end
    let xic = ii*cw
    let xis = ii*sw
    let xvc = vv*cw
    let xvs = vv*sw
    meas tran a1 integ xic from=t0 to=t1
    meas tran a2 integ xis from=t0 to=t1
    meas tran a3 integ xvc from=t0 to=t1
    meas tran a4 integ xvs from=t0 to=t1
    let vm2 = a3*a3 + a4*a4
    let gj = (a1*a3 + a2*a4)/vm2*1e6
    let cj = (a1*a4 - a2*a3)/vm2/w*1e15
    if j = 1
      let c_div2 = cj
      let g_div2 = gj
    end
    if j = 2
      let c_div2_in = cj
      let g_div2_in = gj
    end
    if j = 3
      let c_ob = cj
      let g_ob = gj
    end
    if j = 4
      let c_ob_in = cj
      let g_ob_in = gj
    end
    let j = j + 1
  end
  let c_tank1 = c_div2 + c_ob_in
  let c_tank2 = c_ob + c_div2_in
  let g_tank1 = g_div2 + g_ob_in
  let g_tank2 = g_ob + g_div2_in
  let dc_tanks = c_tank1 - c_tank2
  echo {$pre}_div2_cin_ff = $&c_div2
  echo {$pre}_div2_gin_us = $&g_div2
  echo {$pre}_div2_in_cin_ff = $&c_div2_in
  echo {$pre}_div2_in_gin_us = $&g_div2_in
  echo {$pre}_outbuf_cin_ff = $&c_ob
  echo {$pre}_outbuf_gin_us = $&g_ob
  echo {$pre}_outbuf_in_cin_ff = $&c_ob_in
  echo {$pre}_outbuf_in_gin_us = $&g_ob_in
  echo {$pre}_tank1_cin_ff = $&c_tank1
  echo {$pre}_tank2_cin_ff = $&c_tank2
  echo {$pre}_tank1_gin_us = $&g_tank1
  echo {$pre}_tank2_gin_us = $&g_tank2
  echo {$pre}_tank_c_diff_ff = $&dc_tanks
  let k = k + 1
end
quit
.endc
.end
