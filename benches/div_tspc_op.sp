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
* nodes held high
foreach n xa00.pn1 xa00.px1 xa00.pn2 xa00.px2 xa00.ck2 xa00.f0n2 xa00.f0x xa00.f1m xa00.f1a
+ xa00.f1b xa00.f2n2 xa00.f2x xa00.q1n xa01.pn1 xa01.px1 xa01.pn2 xa01.px2 xa01.ck2 xa01.f0n2
+ xa01.f0x xa01.f1m xa01.f1a xa01.f1b xa01.f2n2 xa01.f2x xa01.d0 xa01.q1n xa10.px1 xa10.pn2
+ xa10.ck2 xa10.f0n2 xa10.f0x xa10.f1m xa10.f1a xa10.f1b xa10.f2n2 xa10.f2x xa10.q1n xa11.px1
+ xa11.pn2 xa11.ck2 xa11.f0n2 xa11.f0x xa11.f1m xa11.f1a xa11.f1b xa11.f2n2 xa11.f2x xa11.d0
+ xa11.q1n q0_0 q1_0 xq0.f0n1 xq0.f0x xq0.f0n2 xq0.f0s2 xq0.y0 xq0.f0s3 xq0.f1n2 xq0.f1s2 xq0.y1
+ xq0.f1s3 xq1.f0x xq1.f0n2 xq1.f1x xq1.f1n2 xq1.y0b xq1.y1b
  let a = abs(v($n) - 1*vddc)
  let dev = (dev + a + abs(dev - a))/2
  if a > 0.15
    let nerr = nerr + 1
    echo "# off its level: $n"
  end
end
* nodes held low
foreach n xa00.p xa00.px3 xa00.ck2b xa00.f0n1 xa00.y0 xa00.f0s2 xa00.f0s3 xa00.s xa00.f1c xa00.f1d
+ xa00.f2n1 xa00.y2 xa00.f2s2 xa00.f2s3 xa00.d0 out00 xa01.p xa01.px3 xa01.ck2b xa01.f0n1 xa01.y0
+ xa01.f0s2 xa01.f0s3 xa01.s xa01.f1c xa01.f1d xa01.f2n1 xa01.y2 xa01.f2s2 xa01.f2s3 out01
+ xa10.pn1 xa10.px2 xa10.p xa10.px3 xa10.ck2b xa10.f0n1 xa10.y0 xa10.f0s2 xa10.f0s3 xa10.s
+ xa10.f1c xa10.f1d xa10.f2n1 xa10.y2 xa10.f2s2 xa10.f2s3 xa10.d0 out10 xa11.pn1 xa11.px2 xa11.p
+ xa11.px3 xa11.ck2b xa11.f0n1 xa11.y0 xa11.f0s2 xa11.f0s3 xa11.s xa11.f1c xa11.f1d xa11.f2n1
+ xa11.y2 xa11.f2s2 xa11.f2s3 out11 xq0.f1n1 xq0.y0b xq0.y1b q0_1 q1_1 xq1.f0n1 xq1.f0s2 xq1.y0
+ xq1.f0s3 xq1.f1n1 xq1.f1s2 xq1.y1 xq1.f1s3
  let a = abs(v($n) - 0*vddc)
  let dev = (dev + a + abs(dev - a))/2
  if a > 0.15
    let nerr = nerr + 1
    echo "# off its level: $n"
  end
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
