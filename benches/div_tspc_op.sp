* bench: div_tspc_812 and div_tspc_4 operating point at a standing clock, without rshunt
* div_tspc_812 with ck low and high, sel12 low and high (xa<ck><sel>); div_tspc_4 with ck low and
* high (xq<ck>). The operating point is found by ngspice without rshunt or .ic (op_ok), and every
* node of the flops is read against the level its DC path holds at a standing clock:
*   state_errors   nodes more than 0.15 V from that level (bar: 0)
*   node_dev_mv    the largest distance of a listed node from its level
* Not listed: the PMOS stack node x of div_tspc_4 while ck is low and d high (held near |Vtp| by
* the on clock gate) and the stack nodes of the static next-state gate.
.include header.spice
.include cells.spice
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
XA00 lo lo out00 vdd 0 div_tspc_812
Cout00 out00 0 30f
XA01 lo hi out01 vdd 0 div_tspc_812
Cout01 out01 0 30f
XA10 hi lo out10 vdd 0 div_tspc_812
Cout10 out10 0 30f
XA11 hi hi out11 vdd 0 div_tspc_812
Cout11 out11 0 30f
XQ0 lo q0_0 q1_0 vdd 0 div_tspc_4
Cq0_0 q0_0 0 20f
Cq1_0 q1_0 0 20f
XQ1 hi q0_1 q1_1 vdd 0 div_tspc_4
Cq0_1 q0_1 0 20f
Cq1_1 q1_1 0 20f
.control
op
let nerr = 0
let dev = 0
let a = abs(v(xa00.pn1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.pn1"
end
let a = abs(v(xa00.px1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.px1"
end
let a = abs(v(xa00.pn2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.pn2"
end
let a = abs(v(xa00.px2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.px2"
end
let a = abs(v(xa00.p) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.p"
end
let a = abs(v(xa00.px3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.px3"
end
let a = abs(v(xa00.ck2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.ck2"
end
let a = abs(v(xa00.ck2b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.ck2b"
end
let a = abs(v(xa00.f0n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f0n1"
end
let a = abs(v(xa00.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f0n2"
end
let a = abs(v(xa00.y0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.y0"
end
let a = abs(v(xa00.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f0x"
end
let a = abs(v(xa00.f0s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f0s2"
end
let a = abs(v(xa00.f0s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f0s3"
end
let a = abs(v(xa00.f1m) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f1m"
end
let a = abs(v(xa00.f1a) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f1a"
end
let a = abs(v(xa00.f1b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f1b"
end
let a = abs(v(xa00.s) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.s"
end
let a = abs(v(xa00.f1c) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f1c"
end
let a = abs(v(xa00.f1d) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f1d"
end
let a = abs(v(xa00.f2n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f2n1"
end
let a = abs(v(xa00.f2n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f2n2"
end
let a = abs(v(xa00.y2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.y2"
end
let a = abs(v(xa00.f2x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f2x"
end
let a = abs(v(xa00.f2s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f2s2"
end
let a = abs(v(xa00.f2s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.f2s3"
end
let a = abs(v(xa00.d0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.d0"
end
let a = abs(v(xa00.q1n) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa00.q1n"
end
let a = abs(v(out00) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: out00"
end
let a = abs(v(xa01.pn1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.pn1"
end
let a = abs(v(xa01.px1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.px1"
end
let a = abs(v(xa01.pn2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.pn2"
end
let a = abs(v(xa01.px2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.px2"
end
let a = abs(v(xa01.p) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.p"
end
let a = abs(v(xa01.px3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.px3"
end
let a = abs(v(xa01.ck2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.ck2"
end
let a = abs(v(xa01.ck2b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.ck2b"
end
let a = abs(v(xa01.f0n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f0n1"
end
let a = abs(v(xa01.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f0n2"
end
let a = abs(v(xa01.y0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.y0"
end
let a = abs(v(xa01.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f0x"
end
let a = abs(v(xa01.f0s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f0s2"
end
let a = abs(v(xa01.f0s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f0s3"
end
let a = abs(v(xa01.f1m) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f1m"
end
let a = abs(v(xa01.f1a) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f1a"
end
let a = abs(v(xa01.f1b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f1b"
end
let a = abs(v(xa01.s) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.s"
end
let a = abs(v(xa01.f1c) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f1c"
end
let a = abs(v(xa01.f1d) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f1d"
end
let a = abs(v(xa01.f2n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f2n1"
end
let a = abs(v(xa01.f2n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f2n2"
end
let a = abs(v(xa01.y2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.y2"
end
let a = abs(v(xa01.f2x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f2x"
end
let a = abs(v(xa01.f2s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f2s2"
end
let a = abs(v(xa01.f2s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.f2s3"
end
let a = abs(v(xa01.d0) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.d0"
end
let a = abs(v(xa01.q1n) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa01.q1n"
end
let a = abs(v(out01) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: out01"
end
let a = abs(v(xa10.pn1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.pn1"
end
let a = abs(v(xa10.px1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.px1"
end
let a = abs(v(xa10.pn2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.pn2"
end
let a = abs(v(xa10.px2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.px2"
end
let a = abs(v(xa10.p) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.p"
end
let a = abs(v(xa10.px3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.px3"
end
let a = abs(v(xa10.ck2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.ck2"
end
let a = abs(v(xa10.ck2b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.ck2b"
end
let a = abs(v(xa10.f0n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f0n1"
end
let a = abs(v(xa10.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f0n2"
end
let a = abs(v(xa10.y0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.y0"
end
let a = abs(v(xa10.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f0x"
end
let a = abs(v(xa10.f0s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f0s2"
end
let a = abs(v(xa10.f0s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f0s3"
end
let a = abs(v(xa10.f1m) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f1m"
end
let a = abs(v(xa10.f1a) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f1a"
end
let a = abs(v(xa10.f1b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f1b"
end
let a = abs(v(xa10.s) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.s"
end
let a = abs(v(xa10.f1c) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f1c"
end
let a = abs(v(xa10.f1d) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f1d"
end
let a = abs(v(xa10.f2n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f2n1"
end
let a = abs(v(xa10.f2n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f2n2"
end
let a = abs(v(xa10.y2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.y2"
end
let a = abs(v(xa10.f2x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f2x"
end
let a = abs(v(xa10.f2s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f2s2"
end
let a = abs(v(xa10.f2s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.f2s3"
end
let a = abs(v(xa10.d0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.d0"
end
let a = abs(v(xa10.q1n) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa10.q1n"
end
let a = abs(v(out10) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: out10"
end
let a = abs(v(xa11.pn1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.pn1"
end
let a = abs(v(xa11.px1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.px1"
end
let a = abs(v(xa11.pn2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.pn2"
end
let a = abs(v(xa11.px2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.px2"
end
let a = abs(v(xa11.p) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.p"
end
let a = abs(v(xa11.px3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.px3"
end
let a = abs(v(xa11.ck2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.ck2"
end
let a = abs(v(xa11.ck2b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.ck2b"
end
let a = abs(v(xa11.f0n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f0n1"
end
let a = abs(v(xa11.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f0n2"
end
let a = abs(v(xa11.y0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.y0"
end
let a = abs(v(xa11.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f0x"
end
let a = abs(v(xa11.f0s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f0s2"
end
let a = abs(v(xa11.f0s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f0s3"
end
let a = abs(v(xa11.f1m) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f1m"
end
let a = abs(v(xa11.f1a) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f1a"
end
let a = abs(v(xa11.f1b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f1b"
end
let a = abs(v(xa11.s) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.s"
end
let a = abs(v(xa11.f1c) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f1c"
end
let a = abs(v(xa11.f1d) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f1d"
end
let a = abs(v(xa11.f2n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f2n1"
end
let a = abs(v(xa11.f2n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f2n2"
end
let a = abs(v(xa11.y2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.y2"
end
let a = abs(v(xa11.f2x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f2x"
end
let a = abs(v(xa11.f2s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f2s2"
end
let a = abs(v(xa11.f2s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.f2s3"
end
let a = abs(v(xa11.d0) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.d0"
end
let a = abs(v(xa11.q1n) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xa11.q1n"
end
let a = abs(v(out11) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: out11"
end
let a = abs(v(q0_0) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: q0_0"
end
let a = abs(v(q1_0) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: q1_0"
end
let a = abs(v(xq0.f0n1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f0n1"
end
let a = abs(v(xq0.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f0x"
end
let a = abs(v(xq0.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f0n2"
end
let a = abs(v(xq0.f0s2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f0s2"
end
let a = abs(v(xq0.y0) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.y0"
end
let a = abs(v(xq0.f0s3) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f0s3"
end
let a = abs(v(xq0.f1n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f1n1"
end
let a = abs(v(xq0.f1n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f1n2"
end
let a = abs(v(xq0.f1s2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f1s2"
end
let a = abs(v(xq0.y1) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.y1"
end
let a = abs(v(xq0.f1s3) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.f1s3"
end
let a = abs(v(xq0.y0b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.y0b"
end
let a = abs(v(xq0.y1b) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq0.y1b"
end
let a = abs(v(q0_1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: q0_1"
end
let a = abs(v(q1_1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: q1_1"
end
let a = abs(v(xq1.f0n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f0n1"
end
let a = abs(v(xq1.f0x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f0x"
end
let a = abs(v(xq1.f0n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f0n2"
end
let a = abs(v(xq1.f0s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f0s2"
end
let a = abs(v(xq1.y0) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.y0"
end
let a = abs(v(xq1.f0s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f0s3"
end
let a = abs(v(xq1.f1n1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f1n1"
end
let a = abs(v(xq1.f1x) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f1x"
end
let a = abs(v(xq1.f1n2) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f1n2"
end
let a = abs(v(xq1.f1s2) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f1s2"
end
let a = abs(v(xq1.y1) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.y1"
end
let a = abs(v(xq1.f1s3) - 0*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.f1s3"
end
let a = abs(v(xq1.y0b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.y0b"
end
let a = abs(v(xq1.y1b) - 1*vddc)
let dev = (dev + a + abs(dev - a))/2
if a > 0.15
  let nerr = nerr + 1
  echo "# off its level: xq1.y1b"
end
let node_dev_mv = dev*1e3
* 1 only when the operating point exists (else v(vdd) is not there and the line fails)
let op_ok = v(vdd)/vddc
echo "op_ok = $&op_ok"
echo "state_errors = $&nerr"
echo "node_dev_mv = $&node_dev_mv"
quit
.endc
.end
