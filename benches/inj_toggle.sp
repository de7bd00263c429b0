* bench: ref_buf_inj alone -- inj_en and skip toggled 0.2 to 0.3 ns after reference rising edges
* Two instances, each on its own supply: H (mode_hi high), L (mode_hi low); tank nodes held at
* their lock-phase levels as in inj_pulse.sp. Reference: 0 to vdd, 250 MHz, 50 ps edges, 50 %
* duty, through 50 ohm, rising edges at 1 ns + k 4 ns. inj_en and skip: 0 to vdd, 50 ps edges,
* through 50 ohm into 30 fF (150 um of wire), at the times benches/inj.py sets (TOGGLE there).
.include header.spice
.include cells.spice
.param vcm={vdd-0.45} vpd=0.4
Vss vss 0 0
Vdh vddh 0 {vdd}
Vdl vddl 0 {vdd}
Vhi hi 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rsrc src ref_in 50
Ven ens 0 pwl(EN_PWL)
Ren ens inj_en 50
Cen inj_en 0 30f
Vsk sks 0 pwl(SKIP_PWL)
Rsk sks skip 50
Csk skip 0 30f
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
Crh rch 0 30f                  ; ref_clk: 100 um x 0.2 fF/um + bbpd and div_tspc_4 inputs
Crl rcl 0 30f
XH ref_in ah1 bh1 ah2 bh2 inj_en skip hi rch vddh vss ref_buf_inj
XL ref_in al1 bl1 al2 bl2 inj_en skip vss rcl vddl vss ref_buf_inj
.tran 1p TSTOP 0 1p
.control
save v(ref_in) v(inj_en) v(skip) v(xh.gnb1) v(xh.gpa1) v(xh.gna2) v(xh.gpb2)
+ v(xl.gnb1) v(xl.gpa1) v(xl.gnb2) v(xl.gpa2) i(vdh) i(vdl) v(hi)
run
wrdata toggle.txt v(ref_in) v(xh.gnb1) v(xh.gpa1) v(xh.gna2) v(xh.gpb2) v(xl.gnb1) v(xl.gpa1) v(xl.gnb2) v(xl.gpa2)
let vdd_v = v(hi)[0]
meas tran ih avg i(vdh) from=5n to=TSTOP
meas tran il avg i(vdl) from=5n to=TSTOP
let p_hi = -ih*vdd_v*1e3
let p_lo = -il*vdd_v*1e3
echo "inj.toggle_power_hi_mw = $&p_hi"
echo "inj.toggle_power_lo_mw = $&p_lo"
echo "done = 1"
quit
.endc
.end
