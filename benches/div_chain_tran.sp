* bench: the divider chain -- tank 1 stand-in -> div2_cml -> div_tspc_812 -> div_clk (-> div_tspc_4)
* 6.0 GHz with sel12 high (/24), then 4.0 GHz with sel12 low (/16). Prints the ratio, duty of
* div_clk, the delay from the prescaler's clock edge (div2 out) that starts div_clk's rising edge
* to that edge, and from the tank's last rising zero crossing before that clock edge (so modulo
* one input period) to the clock edge; and the power of div2_cml and div_tspc_812.
* Tank 1 stand-in: differential sine, 0.4 V peak differential around 0.65 V, through 50 ohm a
* side. icml from bias_beta on its own supply.
* Loads: div2 out 8 fF (40 um); div_clk 20 fF (100 um) + a bbpd input
* allowance of 5 fF + a div_tspc_4. The divider starts by itself; the 812 and /4 start from a set
* Johnson state (.ic) so the first output edges come early.
.include header.spice
.include cells.spice
Vd2 vdd_d2 0 {vdd}
V812 vdd_812 0 {vdd}
Vlog vdd_log 0 {vdd}
Vsel sel12 0 {vdd}
Vb vdd_b 0 {vdd}
XB vdd_b vbn vbp icml vdd_b 0 bias_beta
Cwc icml 0 40f
Vinp sp 0 SIN(0.65 0.2 6.0e9)
Vinn sn 0 SIN(0.65 -0.2 6.0e9)
Rsp sp inp 50
Rsn sn inn 50
Xd2 inp inn icml ck vdd_d2 0 div2_cml
Cck ck 0 8f
X812 ck sel12 dclk vdd_812 0 div_tspc_812
Cdw dclk 0 25f
X4 dclk q0 q1 vdd_log 0 div_tspc_4
Cq0 q0 0 20f
Cq1 q1 0 20f
.ic v(x812.y0)={vdd} v(x812.s)={vdd} v(x812.y2)=0 v(x4.y0)=0 v(x4.y1)=0
.control
save inp inn ck dclk vdd_812 i(vd2) i(v812)
let k = 0
while k < 2
  if k = 0
    let f = 6.0e9
    let n = 24
    tran 0.8p 13n
  else
    let f = 4.0e9
    let n = 16
    alter vsel dc = 0
    alter @vinp[sin] = [ 0.65 0.2 4.0e9 ]
    alter @vinn[sin] = [ 0.65 -0.2 4.0e9 ]
    tran 1.2p 13n
  end
  let tin = 1/f
  let vh = v(vdd_812)[0]/2
  meas tran td1 when v(dclk)=vh rise=1 from=4n
  meas tran td2 when v(dclk)=vh rise=2 from=4n
  meas tran tdf when v(dclk)=vh fall=1 from=td1
  let ratio = (td2 - td1)/tin
  let duty_pct = 100*(tdf - td1)/(td2 - td1)
  * the prescaler's clock edge before div_clk's ck2 edge: the ck rising edge that started it
  meas tran tck when v(ck)=vh rise=last from=0 to=td2-150p
  meas tran tin0 when v(inp)=v(inn) rise=last from=0 to=tck
  let ck_to_dclk_ps = (td2 - tck)*1e12
  let tank_to_ck_mod_ps = (tck - tin0)*1e12
  meas tran i2 avg i(vd2) from=td1 to=td2
  meas tran i8 avg i(v812) from=td1 to=td2
  let p_div2_uw = -i2*v(vdd_812)[0]*1e6
  let p_812_uw = -i8*v(vdd_812)[0]*1e6
  if k = 0
    echo "hi_ratio = $&ratio"
    echo "hi_dclk_duty_pct = $&duty_pct"
    echo "hi_tank_to_ck_mod_ps = $&tank_to_ck_mod_ps"
    echo "hi_ck_to_dclk_ps = $&ck_to_dclk_ps"
    echo "hi_p_div2_uw = $&p_div2_uw"
    echo "hi_p_812_uw = $&p_812_uw"
  else
    echo "lo_ratio = $&ratio"
    echo "lo_dclk_duty_pct = $&duty_pct"
    echo "lo_tank_to_ck_mod_ps = $&tank_to_ck_mod_ps"
    echo "lo_ck_to_dclk_ps = $&ck_to_dclk_ps"
    echo "lo_p_div2_uw = $&p_div2_uw"
    echo "lo_p_812_uw = $&p_812_uw"
  end
  let k = k + 1
end
quit
.endc
.end
