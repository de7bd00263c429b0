* bench: what div2_cml and outbuf_cml put on a tank node -- input capacitance and conductance,
* each block powered (icml from 50 uA) and unpowered (icml at 0 V, as a dummy without current),
* at 6.0 GHz then 4.0 GHz. Tank 1 carries div2_cml + a dummy buffer input, tank 2 outbuf_cml +
* a dummy /2 input (Ditmo architecture, Blocks and ports): the lead matches them from these.
* Each block has its own ideal differential sine, 0.9 V peak differential around 0.6 V.
* C = (2 / (w A)) x mean(i_in cos wt), G = (2 / A) x mean(i_in sin wt) over 8 cycles after 12.
* div2_cml out loaded with 8 fF; outbuf_cml outputs with 60 fF a side.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Ib vdd icml 50u
XMb icml icml 0 0 sg13_lv_nmos w=4u l=0.5u
Vz icml0 0 0
V1p i1p 0 SIN(0.6 0.45 6.0e9)
V1n i1n 0 SIN(0.6 -0.45 6.0e9)
V2p i2p 0 SIN(0.6 0.45 6.0e9)
V2n i2n 0 SIN(0.6 -0.45 6.0e9)
V3p i3p 0 SIN(0.6 0.45 6.0e9)
V3n i3n 0 SIN(0.6 -0.45 6.0e9)
V4p i4p 0 SIN(0.6 0.45 6.0e9)
V4n i4n 0 SIN(0.6 -0.45 6.0e9)
X1 i1p i1n icml  o1 vdd 0 div2_cml
X2 i2p i2n icml0 o2 vdd 0 div2_cml
X3 i3p i3n icml  o3p o3n vdd 0 outbuf_cml
X4 i4p i4n icml0 o4p o4n vdd 0 outbuf_cml
C1 o1 0 8f
C2 o2 0 8f
C3p o3p 0 60f
C3n o3n 0 60f
C4p o4p 0 60f
C4n o4n 0 60f
.control
save i(v1p) i(v2p) i(v3p) i(v4p)
let k = 0
while k < 2
  if k = 0
    let f = 6.0e9
    tran 0.8p 3.4n
  else
    let f = 4.0e9
    alter @v1p[sin] = [ 0.6 0.45 4.0e9 ]
    alter @v1n[sin] = [ 0.6 -0.45 4.0e9 ]
    alter @v2p[sin] = [ 0.6 0.45 4.0e9 ]
    alter @v2n[sin] = [ 0.6 -0.45 4.0e9 ]
    alter @v3p[sin] = [ 0.6 0.45 4.0e9 ]
    alter @v3n[sin] = [ 0.6 -0.45 4.0e9 ]
    alter @v4p[sin] = [ 0.6 0.45 4.0e9 ]
    alter @v4n[sin] = [ 0.6 -0.45 4.0e9 ]
    tran 1.2p 5.1n
  end
  let tin = 1/f
  let t0 = 12*tin
  let t1 = t0 + 8*tin
  let w = 2*pi*f
  let c1 = -i(v1p)*cos(w*time)
  let c2 = -i(v2p)*cos(w*time)
  let c3 = -i(v3p)*cos(w*time)
  let c4 = -i(v4p)*cos(w*time)
  let g1 = -i(v1p)*sin(w*time)
  let g3 = -i(v3p)*sin(w*time)
  meas tran q1 integ c1 from=t0 to=t1
  meas tran q2 integ c2 from=t0 to=t1
  meas tran q3 integ c3 from=t0 to=t1
  meas tran q4 integ c4 from=t0 to=t1
  meas tran r1 integ g1 from=t0 to=t1
  meas tran r3 integ g3 from=t0 to=t1
  let div2_cin_ff = 2*q1/(8*tin)/(w*0.45)*1e15
  let div2_off_cin_ff = 2*q2/(8*tin)/(w*0.45)*1e15
  let outbuf_cin_ff = 2*q3/(8*tin)/(w*0.45)*1e15
  let outbuf_off_cin_ff = 2*q4/(8*tin)/(w*0.45)*1e15
  let div2_gin_us = 2*r1/(8*tin)/0.45*1e6
  let outbuf_gin_us = 2*r3/(8*tin)/0.45*1e6
  if k = 0
    echo "hi_div2_cin_ff = $&div2_cin_ff"
    echo "hi_div2_off_cin_ff = $&div2_off_cin_ff"
    echo "hi_outbuf_cin_ff = $&outbuf_cin_ff"
    echo "hi_outbuf_off_cin_ff = $&outbuf_off_cin_ff"
    echo "hi_div2_gin_us = $&div2_gin_us"
    echo "hi_outbuf_gin_us = $&outbuf_gin_us"
  else
    echo "lo_div2_cin_ff = $&div2_cin_ff"
    echo "lo_div2_off_cin_ff = $&div2_off_cin_ff"
    echo "lo_outbuf_cin_ff = $&outbuf_cin_ff"
    echo "lo_outbuf_off_cin_ff = $&outbuf_off_cin_ff"
    echo "lo_div2_gin_us = $&div2_gin_us"
    echo "lo_outbuf_gin_us = $&outbuf_gin_us"
  end
  let k = k + 1
end
quit
.endc
.end
