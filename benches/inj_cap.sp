* bench: ref_buf_inj alone -- the load it puts on each tank node, injection off and idle
* One instance a tank node and mode: that node driven by a 1 V AC source at the tank's common
* mode, the other three held at it; C = -Im(I) / w at 4.0 and 6.0 GHz. Instances O*: inj_en low;
* instances H* and L*: inj_en high with the reference low (idle between pulses), by mode.
* First the operating point: the low-mode MIM node cl in each mode, the enable latch.
.include header.spice
.include cells.spice
.param vcm={vdd-0.45}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vcm cm 0 {vcm}
VOa1 oa1 0 dc {vcm} ac 1
VOb1 ob1 0 dc {vcm} ac 1
VOa2 oa2 0 dc {vcm} ac 1
VOb2 ob2 0 dc {vcm} ac 1
VHa1 ha1 0 dc {vcm} ac 1
VHb1 hb1 0 dc {vcm} ac 1
VHa2 ha2 0 dc {vcm} ac 1
VHb2 hb2 0 dc {vcm} ac 1
VLa2 la2 0 dc {vcm} ac 1
VLb2 lb2 0 dc {vcm} ac 1
XOa1 vss oa1 cm cm cm vss vss hi rc1 vdd vss ref_buf_inj
XOb1 vss cm ob1 cm cm vss vss hi rc2 vdd vss ref_buf_inj
XOa2 vss cm cm oa2 cm vss vss hi rc3 vdd vss ref_buf_inj
XOb2 vss cm cm cm ob2 vss vss hi rc4 vdd vss ref_buf_inj
XHa1 vss ha1 cm cm cm hi vss hi rc5 vdd vss ref_buf_inj
XHb1 vss cm hb1 cm cm hi vss hi rc6 vdd vss ref_buf_inj
XHa2 vss cm cm ha2 cm hi vss hi rc7 vdd vss ref_buf_inj
XHb2 vss cm cm cm hb2 hi vss hi rc8 vdd vss ref_buf_inj
XLa2 vss cm cm la2 cm hi vss vss rc9 vdd vss ref_buf_inj
XLb2 vss cm cm cm lb2 hi vss vss rc10 vdd vss ref_buf_inj
.control
op
let vcl_hi = v(xha1.cl)
let vc_hi = v(xha1.c)
let vcl_lo = v(xla2.cl)
let vcl_off = v(xoa1.cl)
let vle_hi = v(xha1.le)
let venb_off = v(xoa1.enb)
echo "inj.op_cl_hi_v = $&vcl_hi"
echo "inj.op_c_hi_v = $&vc_hi"
echo "inj.op_cl_lo_v = $&vcl_lo"
echo "inj.op_cl_off_v = $&vcl_off"
echo "inj.op_le_hi_v = $&vle_hi"
echo "inj.op_enb_off_v = $&venb_off"
ac lin 3 4e9 6e9
let w = 2*pi*frequency
let c_off_a1 = -imag(i(voa1))/w*1e15
let c_off_b1 = -imag(i(vob1))/w*1e15
let c_off_a2 = -imag(i(voa2))/w*1e15
let c_off_b2 = -imag(i(vob2))/w*1e15
let c_hi_a1 = -imag(i(vha1))/w*1e15
let c_hi_b1 = -imag(i(vhb1))/w*1e15
let c_hi_a2 = -imag(i(vha2))/w*1e15
let c_hi_b2 = -imag(i(vhb2))/w*1e15
let c_lo_a2 = -imag(i(vla2))/w*1e15
let c_lo_b2 = -imag(i(vlb2))/w*1e15
let g_off_a1 = -real(i(voa1))*1e6
let x1 = c_off_a1[2]
let x2 = c_off_b1[2]
let x3 = c_off_a2[2]
let x4 = c_off_b2[2]
let x5 = c_hi_a1[2]
let x6 = c_hi_b1[2]
let x7 = c_hi_a2[2]
let x8 = c_hi_b2[2]
let x9 = c_lo_a2[2]
let x10 = c_lo_b2[2]
let x11 = c_off_a1[0]
let x12 = g_off_a1[2]
echo "inj.cnode_off_a1_ff = $&x1"
echo "inj.cnode_off_b1_ff = $&x2"
echo "inj.cnode_off_a2_ff = $&x3"
echo "inj.cnode_off_b2_ff = $&x4"
echo "inj.cnode_hi_a1_ff = $&x5"
echo "inj.cnode_hi_b1_ff = $&x6"
echo "inj.cnode_hi_a2_ff = $&x7"
echo "inj.cnode_hi_b2_ff = $&x8"
echo "inj.cnode_lo_a2_ff = $&x9"
echo "inj.cnode_lo_b2_ff = $&x10"
echo "inj.cnode_off_a1_4g_ff = $&x11"
echo "inj.gnode_off_a1_us = $&x12"
quit
.endc
.end
