* bench: div_tspc_812 start-up from the Johnson ring's unused states, /12 at 3.0 GHz
* ck: ideal rail-to-rail square (0 to vdd, 30 ps edges). Each out loaded with 30 fF.
* Two instances on the same clock: Xa from state 010 (q0 q1 q2; y0 = 1, s = 0, y2 = 0), Xb from
* 101 (y0 = 0, s = 1, y2 = 1). The self-correcting next-state gate must bring both into the
* 6-state ring: their second and third out periods must be 12 ck periods, and Xb (one state
* behind: 101 -> 010) must rise one ck2 period (2 ck periods) after Xa.
.include header.spice
.include cells.spice
.csparam vddc={vdd}
Vdut vdd_dut 0 {vdd}
Vsel sel12 0 {vdd}
Vck  ck0 0 PULSE(0 {vdd} 0.5n 30p 30p 136.7p 333.3p)
Rck  ck0 ck 50
Xa ck sel12 outa vdd_dut 0 div_tspc_812
Xb ck sel12 outb vdd_dut 0 div_tspc_812
Ca outa 0 30f
Cb outb 0 30f
.ic v(xa.y0)={vdd} v(xa.s)=0 v(xa.y2)=0 v(xa.p)={vdd} v(xb.y0)=0 v(xb.s)={vdd} v(xb.y2)={vdd} v(xb.p)={vdd}
.control
save outa outb
let vh = vddc/2
tran 1.5p 16n
meas tran a1 when v(outa)=vh rise=1
meas tran a2 when v(outa)=vh rise=2
meas tran a3 when v(outa)=vh rise=3
meas tran b1 when v(outb)=vh rise=1
meas tran b2 when v(outb)=vh rise=2
meas tran b3 when v(outb)=vh rise=3
let pa2 = (a2 - a1)/333.3e-12
let pa3 = (a3 - a2)/333.3e-12
let pb2 = (b2 - b1)/333.3e-12
let pb3 = (b3 - b2)/333.3e-12
let lag = (b1 - a1)/333.3e-12
echo "from010_period2_ck = $&pa2"
echo "from010_period3_ck = $&pa3"
echo "from101_period2_ck = $&pb2"
echo "from101_period3_ck = $&pb3"
echo "from101_lag_ck = $&lag"
quit
.endc
.end
