* bench: ref_buf_inj pulse generator -- pulse width by mode, edges, ref_clk, power, inj_en off
* Three instances, each on its own supply: H (mode_hi high), L (mode_hi low), O (inj_en low).
* Tanks held at a 0.7 V common mode (no swing): this bench times the pulse, not the injection.
* Reference: 0 to vdd square wave, 250 MHz, 50 ps edges, 50 % duty (Ditmo architecture, Blocks and ports).
* 1 ps steps (67 steps a pulse); figures from the third reference period (8 to 12 ns).
.include header.spice
.include cells.spice
Vss vss 0 0
Vdh vddh 0 {vdd}
Vdl vddl 0 {vdd}
Vdo vddo 0 {vdd}
Vhi hi 0 {vdd}
Vref ref_in 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vcm cm 0 0.7
* tank nodes of each instance at the common mode through 1 ohm
Rah ah cm 1
Rbh bh cm 1
Ral al cm 1
Rbl bl cm 1
Rao ao cm 1
Rbo bo cm 1
Crh rch 0 30f                  ; ref_clk: 100 um x 0.2 fF/um + bbpd and div_tspc_4 inputs
Crl rcl 0 30f
Cro rco 0 30f
XH ref_in ah bh ah bh hi  hi  rch vddh vss ref_buf_inj
XL ref_in al bl al bl hi  vss rcl vddl vss ref_buf_inj
XO ref_in ao bo ao bo vss hi  rco vddo vss ref_buf_inj
.tran 1p 12n 0 1p
.control
save v(xh.pulse) v(xl.pulse) v(xo.pulse) v(rch) v(ref_in) v(hi) i(vdh) i(vdl) i(vdo)
run
let vdd_v = v(hi)[0]
let h = 0.5*vdd_v
let lo20 = 0.2*vdd_v
let hi80 = 0.8*vdd_v
meas tran t_ref when v(ref_in)=h rise=3
meas tran t_rh when v(xh.pulse)=h rise=3
meas tran t_fh when v(xh.pulse)=h fall=3
meas tran t_rl when v(xl.pulse)=h rise=3
meas tran t_fl when v(xl.pulse)=h fall=3
meas tran tr_h trig v(xh.pulse) val=lo20 rise=3 targ v(xh.pulse) val=hi80 rise=3
meas tran tf_h trig v(xh.pulse) val=hi80 fall=3 targ v(xh.pulse) val=lo20 fall=3
meas tran t_ck when v(rch)=h rise=3
meas tran tr_ck trig v(rch) val=lo20 rise=3 targ v(rch) val=hi80 rise=3
meas tran pk_h max v(xh.pulse) from=8n to=12n
meas tran pk_off max v(xo.pulse) from=8n to=12n
meas tran ih avg i(vdh) from=8n to=12n
meas tran il avg i(vdl) from=8n to=12n
meas tran io avg i(vdo) from=8n to=12n
let w_hi = (t_fh - t_rh)*1e12
let w_lo = (t_fl - t_rl)*1e12
let d_pulse = (t_rh - t_ref)*1e12
let c_hi = ((t_rh + t_fh)/2 - t_ref)*1e12
let c_lo = ((t_rl + t_fl)/2 - t_ref)*1e12
let d_refclk = (t_ck - t_ref)*1e12
let trise = tr_h*1e12
let tfall = tf_h*1e12
let trck = tr_ck*1e12
let p_hi = -ih*vdd_v*1e3
let p_lo = -il*vdd_v*1e3
let p_off = -io*vdd_v*1e3
let pkoff = pk_off
echo "inj.pulse_hi_ps = $&w_hi"
echo "inj.pulse_lo_ps = $&w_lo"
echo "inj.pulse_rise_ps = $&trise"
echo "inj.pulse_fall_ps = $&tfall"
echo "inj.ref_to_pulse_ps = $&d_pulse"
echo "inj.ref_to_centre_hi_ps = $&c_hi"
echo "inj.ref_to_centre_lo_ps = $&c_lo"
echo "inj.ref_to_refclk_ps = $&d_refclk"
echo "inj.refclk_rise_ps = $&trck"
echo "inj.power_hi_mw = $&p_hi"
echo "inj.power_lo_mw = $&p_lo"
echo "inj.power_off_mw = $&p_off"
echo "inj.pulse_off_max_v = $&pkoff"
quit
.endc
.end
