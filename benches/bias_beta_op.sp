* bench: bias_beta -- unit currents, tracking of |Vthp| / R, CML replica, power, en = 0, start-up
* Each output is read by a copy of its reference device with the drain at the reference's own
* level (i_vbn_ua, i_vbp_ua), and at 0.6 V (i_vbn06_ua, i_vbp06_ua); icml by the tail unit
* 8u/0.5u with its drain at 0.25 vdd.
* k_track = I / (|Vthp| / R): |Vthp| of the VCO core's PMOS (L = 0.13u) at 100 nA x W/L, R an
* rppd like R1 at 1 V; constant over temperature when the unit follows |Vthp| / R.
* Start-up: vdd ramps in 20 ns with en high. en = 0: supply current at the operating point (a
* transient with en falling leaves floating nodes whose model currents are not physical). Then
* from that state en rises at 10 ns: restart time and icml's overshoot.
.include header.spice
.include cells.spice
Vdd vdd 0 DC {vdd} PWL(0 0 20n {vdd})
Ven en 0 DC 0 PWL(0 {vdd} 1 {vdd})
XB en vbn vbp icml vdd 0 bias_beta
Cwn vbn 0 40f
Cwp vbp 0 40f
Cwc icml 0 40f
* readers
Ern rn0 0 vbn 0 1
Vrn rn0 rn 0
XRn rn vbn 0 0 sg13_lv_nmos w=32u l=0.5u ng=2
Vrn6 rn6 0 0.6
XRn6 rn6 vbn 0 0 sg13_lv_nmos w=32u l=0.5u ng=2
Vt vt 0 {vdd}
Erp rp0 0 vbp 0 1
Vrp rp rp0 0
XRp rp vbp vt vt sg13_lv_pmos w=16u l=0.5u
Vrp6 rp6 0 0.6
XRp6 rp6 vbp vt vt sg13_lv_pmos w=16u l=0.5u
Vrc rc 0 {0.25*vdd}
XRc rc icml 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
* |Vthp| and R for k_track
It pt 0 {100n*10/0.13}
XPt pt pt vt vt sg13_lv_pmos w=10u l=0.13u
Rpt pt 0 100meg
Vr rt 0 1
XRt rt 0 0 rppd w=1u l=30u
.control
save vdd en vbn vbp icml i(vdd) i(vrn) i(vrp) i(vrn6) i(vrp6) i(vrc) xb.x vt pt i(vr) xb.r xb.vref
tran 0.1n 300n
let ivbn = i(vrn)*1e6
let ivbn6 = -i(vrn6)*1e6
let ivbp = i(vrp)*1e6
let ivbp6 = i(vrp6)*1e6
let icm = -i(vrc)*1e6
* settled values at 290 ns
meas tran i_vbn_ua find ivbn at=290n
meas tran i_vbp_ua find ivbp at=290n
meas tran i_vbn06_ua find ivbn6 at=290n
meas tran i_vbp06_ua find ivbp6 at=290n
meas tran i_cml_ua find icm at=290n
meas tran vx find v(xb.x) at=290n
meas tran vbn_v find v(vbn) at=290n
meas tran vbp_v find v(vbp) at=290n
meas tran icml_v find v(icml) at=290n
meas tran vr_v find v(xb.r) at=290n
meas tran vref_v find v(xb.vref) at=290n
meas tran idd find i(vdd) at=290n
let vdd0 = v(vdd)[length(v(vdd))-1]
let p_uw = -idd*vdd0*1e6
let vsgt = v(vt)-v(pt)
meas tran vthp_v find vsgt at=290n
meas tran ir find i(vr) at=290n
let r_kohm = -1/ir/1e3
let i_r1_ua = (vdd0 - vx)/(-1/ir)*1e6
let k_track = i_vbn_ua*1e-6/(vthp_v/(-1/ir))
let rep_err_mv = (vr_v - vref_v)*1e3
* start-up after the supply ramp: vbn's reader at 90 %
let i90 = 0.9*i_vbn_ua
meas tran t_up when ivbn=i90 rise=1
let start_ns = t_up*1e9
set i90 = $&i90
set vdd0 = $&vdd0
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "i_vbn06_ua = $&i_vbn06_ua"
echo "i_vbp06_ua = $&i_vbp06_ua"
echo "i_r1_ua = $&i_r1_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "icml_v = $&icml_v"
echo "rep_err_mv = $&rep_err_mv"
echo "power_uw = $&p_uw"
echo "vthp_v = $&vthp_v"
echo "r_kohm = $&r_kohm"
echo "k_track = $&k_track"
echo "start_ns = $&start_ns"
* en = 0 at the operating point (the sources' DC values)
op
let off_na = -i(vdd)*1e9
echo "off_na = $&off_na"
* en rises at 10 ns from the off state
alter @vdd[pwl] = [ 0 $vdd0 1 $vdd0 ]
alter @ven[pwl] = [ 0 0 10n 0 10.05n $vdd0 1 $vdd0 ]
tran 0.1n 150n
let ivbn = i(vrn)*1e6
meas tran t_en when ivbn=$i90 rise=1
let en_start_ns = (t_en - 10n)*1e9
meas tran icml_pk max v(icml) from=10n to=150n
meas tran icml_end find v(icml) at=149n
let icml_over_pct = 100*(icml_pk - icml_end)/icml_end
echo "en_start_ns = $&en_start_ns"
echo "icml_over_pct = $&icml_over_pct"
quit
.endc
.end
