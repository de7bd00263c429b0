* bench: ref_buf_inj alone -- gate pulses by mode, their skew, charge a pulse, ref_clk, power
* Three instances, each on its own supply: H (mode_hi high), L (mode_hi low), O (inj_en low).
* Tank nodes held at the levels they have at the lock phase: the sourced node at vcm + vpd/2, the
* sunk node at vcm - vpd/2 (vpd: peak differential swing), in each instance's mode pattern.
* Reference: 0 to vdd, 250 MHz, 50 ps edges, 50 % duty, through 50 ohm. Figures from 8 to 12 ns.
.include header.spice
.include cells.spice
.param vcm={vdd-0.45} vpd=0.4
Vss vss 0 0
Vdh vddh 0 {vdd}
Vdl vddl 0 {vdd}
Vdo vddo 0 {vdd}
Vhi hi 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rsrc src ref_in 50
Vup up 0 {vcm+vpd/2}
Vdn dn 0 {vcm-vpd/2}
* H: source a1 and b2, sink b1 and a2
Vah1 ah1 up 0
Vbh1 bh1 dn 0
Vah2 ah2 dn 0
Vbh2 bh2 up 0
* L: source a1 and a2, sink b1 and b2
Val1 al1 up 0
Vbl1 bl1 dn 0
Val2 al2 up 0
Vbl2 bl2 dn 0
Vao1 ao1 up 0
Vbo1 bo1 dn 0
Vao2 ao2 dn 0
Vbo2 bo2 up 0
Crh rch 0 30f                  ; ref_clk: 100 um x 0.2 fF/um + bbpd and div_tspc_4 inputs
Crl rcl 0 30f
Cro rco 0 30f
XH ref_in ah1 bh1 ah2 bh2 hi vss hi rch vddh vss ref_buf_inj
XL ref_in al1 bl1 al2 bl2 hi vss vss rcl vddl vss ref_buf_inj
XO ref_in ao1 bo1 ao2 bo2 vss vss hi rco vddo vss ref_buf_inj
.tran 0.5p 12n 0 0.5p
.control
save v(xh.gnb1) v(xh.gpa1) v(xh.gna2) v(xh.gpb2) v(xh.gnb2) v(xh.gpa2)
+ v(xl.gnb1) v(xl.gpa1) v(xl.gnb2) v(xl.gpa2) v(xl.gna2) v(xl.gpb2)
+ v(xo.gnb1) v(xo.gpa1) v(xo.gna2) v(xo.gpb2) v(xo.gnb2) v(xo.gpa2)
+ v(rch) v(ref_in) v(hi) i(vdh) i(vdl) i(vdo) i(vah1) i(vbh1) i(vah2) i(vbh2)
+ i(val1) i(vbl1) i(val2) i(vbl2) i(vao1) i(vbo1) i(vao2) i(vbo2)
run
let vdd_v = v(hi)[0]
let h = 0.5*vdd_v
meas tran t_ref when v(ref_in)=h rise=3
* high mode: NMOS gate of b1 (rises), PMOS gate of a1 (falls), the steered pair of tank 2
meas tran hn_r when v(xh.gnb1)=h rise=3
meas tran hn_f when v(xh.gnb1)=h fall=3
meas tran hp_f when v(xh.gpa1)=h fall=3
meas tran hp_r when v(xh.gpa1)=h rise=3
meas tran hn2_r when v(xh.gna2)=h rise=3
meas tran hn2_f when v(xh.gna2)=h fall=3
meas tran hp2_f when v(xh.gpb2)=h fall=3
meas tran hp2_r when v(xh.gpb2)=h rise=3
meas tran hn_pk max v(xh.gnb1) from=8n to=12n
meas tran hp_mn min v(xh.gpa1) from=8n to=12n
meas tran hu_n max v(xh.gnb2) from=8n to=12n
meas tran hu_p min v(xh.gpa2) from=8n to=12n
* low mode
meas tran ln_r when v(xl.gnb2)=h rise=3
meas tran ln_f when v(xl.gnb2)=h fall=3
meas tran lp_f when v(xl.gpa2)=h fall=3
meas tran lp_r when v(xl.gpa2)=h rise=3
meas tran l1_r when v(xl.gnb1)=h rise=3
meas tran l1_f when v(xl.gnb1)=h fall=3
meas tran lu_n max v(xl.gna2) from=8n to=12n
meas tran lu_p min v(xl.gpb2) from=8n to=12n
* off
meas tran on_max max v(xo.gnb1) from=8n to=12n
meas tran on2_max max v(xo.gna2) from=8n to=12n
meas tran op_min min v(xo.gpa1) from=8n to=12n
meas tran op2_min min v(xo.gpb2) from=8n to=12n
* charge a pulse into each held node (positive = into the node), third pulse
meas tran qh_a1 integ i(vah1) from=8n to=10n
meas tran qh_b1 integ i(vbh1) from=8n to=10n
meas tran qh_a2 integ i(vah2) from=8n to=10n
meas tran qh_b2 integ i(vbh2) from=8n to=10n
meas tran ql_a1 integ i(val1) from=8n to=10n
meas tran ql_b1 integ i(vbl1) from=8n to=10n
meas tran ql_a2 integ i(val2) from=8n to=10n
meas tran ql_b2 integ i(vbl2) from=8n to=10n
meas tran t_ck when v(rch)=h rise=3
meas tran ih avg i(vdh) from=8n to=12n
meas tran il avg i(vdl) from=8n to=12n
meas tran io avg i(vdo) from=8n to=12n
let w_hi_n = (hn_f - hn_r)*1e12
let w_hi_p = (hp_r - hp_f)*1e12
let w_hi_n2 = (hn2_f - hn2_r)*1e12
let w_hi_p2 = (hp2_r - hp2_f)*1e12
let w_lo_n = (ln_f - ln_r)*1e12
let w_lo_p = (lp_r - lp_f)*1e12
let w_lo_n1 = (l1_f - l1_r)*1e12
let skew_start_hi = (hn_r - hp_f)*1e12
let skew_end_hi = (hn_f - hp_r)*1e12
let skew_start_lo = (ln_r - lp_f)*1e12
let skew_end_lo = (ln_f - lp_r)*1e12
let c_hi = ((hn_r + hn_f)/2 - t_ref)*1e12
let c_lo = ((ln_r + ln_f)/2 - t_ref)*1e12
let d_refclk = (t_ck - t_ref)*1e12
let p_hi = -ih*vdd_v*1e3
let p_lo = -il*vdd_v*1e3
let p_off = -io*vdd_v*1e3
* i(V) flows from the held node into its source: charge the block puts into the node
let q_src_hi = (qh_a1 + qh_b2)/2*1e15
let q_snk_hi = -(qh_b1 + qh_a2)/2*1e15
let q_src_lo = (ql_a1 + ql_a2)/2*1e15
let q_snk_lo = -(ql_b1 + ql_b2)/2*1e15
let q_t1_hi = qh_a1*1e15
let q_t2_hi = qh_b2*1e15
let q_t2_lo = ql_a2*1e15
echo "inj.pulse_hi_n_ps = $&w_hi_n"
echo "inj.pulse_hi_p_ps = $&w_hi_p"
echo "inj.pulse_hi_n2_ps = $&w_hi_n2"
echo "inj.pulse_hi_p2_ps = $&w_hi_p2"
echo "inj.pulse_lo_n_ps = $&w_lo_n"
echo "inj.pulse_lo_p_ps = $&w_lo_p"
echo "inj.pulse_lo_n1_ps = $&w_lo_n1"
echo "inj.skew_start_hi_ps = $&skew_start_hi"
echo "inj.skew_end_hi_ps = $&skew_end_hi"
echo "inj.skew_start_lo_ps = $&skew_start_lo"
echo "inj.skew_end_lo_ps = $&skew_end_lo"
echo "inj.ref_to_centre_hi_ps = $&c_hi"
echo "inj.ref_to_centre_lo_ps = $&c_lo"
echo "inj.ref_to_refclk_ps = $&d_refclk"
echo "inj.gate_n_peak_hi_v = $&hn_pk"
echo "inj.gate_p_min_hi_v = $&hp_mn"
echo "inj.unused_n_max_hi_v = $&hu_n"
echo "inj.unused_p_min_hi_v = $&hu_p"
echo "inj.unused_n_max_lo_v = $&lu_n"
echo "inj.unused_p_min_lo_v = $&lu_p"
echo "inj.off_n_max_v = $&on_max"
echo "inj.off_n2_max_v = $&on2_max"
echo "inj.off_p_min_v = $&op_min"
echo "inj.off_p2_min_v = $&op2_min"
echo "inj.q_src_hi_fc = $&q_src_hi"
echo "inj.q_snk_hi_fc = $&q_snk_hi"
echo "inj.q_src_lo_fc = $&q_src_lo"
echo "inj.q_snk_lo_fc = $&q_snk_lo"
echo "inj.q_src_t1_hi_fc = $&q_t1_hi"
echo "inj.q_src_t2_hi_fc = $&q_t2_hi"
echo "inj.q_src_t2_lo_fc = $&q_t2_lo"
echo "inj.power_hi_mw = $&p_hi"
echo "inj.power_lo_mw = $&p_lo"
echo "inj.power_off_mw = $&p_off"
quit
.endc
.end
