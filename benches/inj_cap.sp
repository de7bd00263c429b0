* bench: capacitance that ref_buf_inj's switches (off) add to a tank, small signal, at 4 and 6 GHz
* Tank nodes biased at the VCO's common mode, 0.7 V (inj_vco.sp free runs: inj.tank_cm_*).
* Instance D: a1 = +0.5, b1 = -0.5 (1 V differential): C across the tank = Im(I(a1)) / w.
* Instance S: a1 = 1, b1 = 0: C from a1 with b1 held, the single-ended load of one tank node.
* Injection off (inj_en low): the switch gates are held at vss by the pulse driver.
* Also prints vb, the switches' source/drain bias, from the operating point.
* AC at 4, 5 and 6 GHz; the 4 and 6 GHz points are printed.
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
VaD a1d 0 dc 0.7 ac 0.5
VbD b1d 0 dc 0.7 ac 0.5 180
VaS a1s 0 dc 0.7 ac 1
VbS b1s 0 dc 0.7
Va2 t2 0 dc 0.7
XD lo a1d b1d t2 t2 lo hi rcd vdd vss ref_buf_inj
XS lo a1s b1s t2 t2 lo hi rcs vdd vss ref_buf_inj
.control
op
let vbv = v(xd.vb)
echo "inj.vb_v = $&vbv"
save i(vad) i(vas)
ac lin 3 4e9 6e9
let w = 2*pi*frequency
let cd = -imag(i(vad))/w*1e15
let cs = -imag(i(vas))/w*1e15
let gd = -real(i(vad))*1e6
let cd_lo = cd[0]
let cd_hi = cd[2]
let cs_lo = cs[0]
let cs_hi = cs[2]
let gd_hi = gd[2]
echo "inj.cdiff_lo_ff = $&cd_lo"
echo "inj.cdiff_hi_ff = $&cd_hi"
echo "inj.cnode_lo_ff = $&cs_lo"
echo "inj.cnode_hi_ff = $&cs_hi"
echo "inj.gdiff_hi_us = $&gd_hi"
quit
.endc
.end
