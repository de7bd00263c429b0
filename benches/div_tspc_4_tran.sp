* bench: div_tspc_4 at 250 MHz -- period, duty and quadrature of q0/q1, clock-to-q, glitch, power
* Reference clock: 0 to vdd square wave, 50 ps edges, 50 % duty.
* Loads: q0 and q1 each 20 fF (100 um of wire at 0.2 fF/um to the logic plus a flop input).
* Known start: y0 = y1 = 0 (state 00); a 2-bit Johnson ring has no unused state.
.include header.spice
.include cells.spice
Vdut vdd_dut 0 {vdd}
Vck  ck0 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rck  ck0 ck 50
Xd ck q0 q1 vdd_dut 0 div_tspc_4
Cq0 q0 0 20f
Cq1 q1 0 20f
.ic v(xd.y0)=0 v(xd.y1)=0
* 14 ck cycles; 2 ps steps resolve the edges (>= 200 steps a 4 ns cycle)
.tran 2p 57n
.control
save ck q0 q1 xd.y0 xd.y1 vdd_dut i(vdut)
run
let vh = v(vdd_dut)[0]/2
* rising edges of ck at 1.025n + k 4n. Period and duty of q1 over the last full cycle (from 21 ns).
meas tran tq1r1 when v(q1)=vh rise=1 from=20n
meas tran tq1r2 when v(q1)=vh rise=2 from=20n
meas tran tq1f1 when v(q1)=vh fall=1 from=tq1r1
meas tran tq0r1 when v(q0)=vh rise=1 from=20n
meas tran tq0f1 when v(q0)=vh fall=1 from=tq0r1
meas tran tq0r2 when v(q0)=vh rise=2 from=20n
let q1_period_ns = (tq1r2 - tq1r1)*1e9
let q1_duty_pct = 100*(tq1f1 - tq1r1)/(tq1r2 - tq1r1)
let q0_duty_pct = 100*(tq0f1 - tq0r1)/(tq0r2 - tq0r1)
* quadrature: q1 rises one ck cycle (4 ns, 90 degrees of q) after or before q0
let dq = tq1r1 - tq0r1
let q0_q1_lag_deg = 360*dq/(tq1r2 - tq1r1)
* clock-to-q: the ck rising edge just before each q edge (edges every 4 ns)
let tck_before_q1r = 1.025e-9 + 4e-9*floor((tq1r1 - 1.025e-9)/4e-9)
let tck_before_q1f = 1.025e-9 + 4e-9*floor((tq1f1 - 1.025e-9)/4e-9)
let tckq1_rise_ps = (tq1r1 - tck_before_q1r)*1e12
let tckq1_fall_ps = (tq1f1 - tck_before_q1f)*1e12
* glitch: dip of a y node that holds 1 across a rising edge k (at 1.025n + 4n k): from the start
* state 00, y0 is high after edges 5 and 6 and y1 after edges 8 and 9 (q0 rises at edge 5)
meas tran y0_min_hold min v(xd.y0) from=25.0n to=25.8n
meas tran y1_min_hold min v(xd.y1) from=37.0n to=37.8n
let y1_dip_mv = (v(vdd_dut)[0] - y1_min_hold)*1e3
let y0_dip_mv = (v(vdd_dut)[0] - y0_min_hold)*1e3
* power over two full q periods (from 21.025 ns to 53.025 ns)
meas tran idut avg i(vdut) from=21.025n to=53.025n
let power_uw = -idut*v(vdd_dut)[0]*1e6
echo "q1_period_ns = $&q1_period_ns"
echo "q1_duty_pct = $&q1_duty_pct"
echo "q0_duty_pct = $&q0_duty_pct"
echo "q0_q1_lag_deg = $&q0_q1_lag_deg"
echo "tckq1_rise_ps = $&tckq1_rise_ps"
echo "tckq1_fall_ps = $&tckq1_fall_ps"
echo "y1_dip_mv = $&y1_dip_mv"
echo "y0_dip_mv = $&y0_dip_mv"
echo "power_uw = $&power_uw"
quit
.endc
.end
