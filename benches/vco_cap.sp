* vco_cap -- capacitance inventory of one tank, high mode, at the tank's common mode (AC, 6 GHz)
* Differential capacitance a-b of each group alone, its ends held at the running common mode;
* then the whole VCO at tail code 5: total at coarse 0 / fine 0 and coarse 31 / fine 63 from the
* resonance with L - M (0.78 nH). The core devices with their gate networks are the remainder.
.include header.spice
.include cells.spice
.include benches/levels/vco.sp
.param vcm=0.78
Vdd vdd 0 {vdd}

* coarse bits, off (gate 0, ends to vdd) and on
Vh  hi 0 {vdd}
Vl  lo 0 0
Xb4n a4n b4n hi lo 0 vco_cbit wm=12.75u wsw=132u ng=26 lr=76u
Xb4f a4f b4f lo hi 0 vco_cbit wm=12.75u wsw=132u ng=26 lr=76u
Xb0n a0n b0n hi lo 0 vco_cbit wm=3.61u wsw=10.6u ng=2 lr=76u
Xb0f a0f b0f lo hi 0 vco_cbit wm=3.61u wsw=10.6u ng=2 lr=76u
Va4n a4n 0 dc {vcm} ac 0.5
Vb4n b4n 0 dc {vcm} ac -0.5
Va4f a4f 0 dc {vcm} ac 0.5
Vb4f b4f 0 dc {vcm} ac -0.5
Va0n a0n 0 dc {vcm} ac 0.5
Vb0n b0n 0 dc {vcm} ac -0.5
Va0f a0f 0 dc {vcm} ac 0.5
Vb0f b0f 0 dc {vcm} ac -0.5

* mode switch, off (Sx in the high mode) and on
Xmsf amsf bmsf lo hi 0 vco_cbit wm=36.5u wsw=12u ng=2 lr=190u
Xmsn amsn bmsn hi lo 0 vco_cbit wm=36.5u wsw=12u ng=2 lr=190u
Vamsf amsf 0 dc {vcm} ac 0.5
Vbmsf bmsf 0 dc {vcm} ac -0.5
Vamsn amsn 0 dc {vcm} ac 0.5
Vbmsn bmsn 0 dc {vcm} ac 0.5

* fine bank of one tank, all 63 units off (ctl at vdd) and on (ctl 0)
Xfof afo hi 0 vco_fbit units=63
Xfon afn lo 0 vco_fbit units=63
Vafo afo 0 dc {vcm} ac 1
Vafn afn 0 dc {vcm} ac 1

* the whole VCO, tail code 5, high mode
Ven en 0 {vdd}
XB en vbn vbp icml vdd 0 bias_beta
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vf5 f5 0 0
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
Vt3 t3 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 {vdd}
XV a1 b1 a2 b2 vbn vbp hi c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 f5 f4 f3 f2 f1 f0 t3 t2 t1 t0 en sat_ok vdd 0 vco
Cla1 a1 0 45f
Clb1 b1 0 45f
Cla2 a2 0 45f
Clb2 b2 0 45f
Ia1 b1 a1 dc 0 ac 1m
Ia2 a2 b2 dc 0 ac 1m

.control
op
let vd = v(vdd)
set vdv = "$&vd"
ac lin 1 6e9 6e9
let w = 2*pi*6e9
let cb4on  = imag(-i(va4n))/w*1e15
let cb4off = imag(-i(va4f))/w*1e15
let cb0on  = imag(-i(va0n))/w*1e15
let cb0off = imag(-i(va0f))/w*1e15
let cmsoff = imag(-i(vamsf))/w*1e15
let cmson_se = 2*imag(-i(vamsn))/w*1e15
let cfoff = imag(-i(vafo))/w*1e15/4
let cfon  = imag(-i(vafn))/w*1e15/4
echo "c_msb_on_ff = $&cb4on"
echo "c_msb_off_ff = $&cb4off"
echo "c_lsb_on_ff = $&cb0on"
echo "c_lsb_off_ff = $&cb0off"
echo "c_modesw_off_ff = $&cmsoff"
echo "c_modesw_on_node_ff = $&cmson_se"
echo "c_fine_off_ff = $&cfoff"
echo "c_fine_on_ff = $&cfon"
ac lin 401 5.5e9 7.5e9
let yi = imag(1/((v(a1)-v(b1))/1m))
meas ac fmin when yi=0 rise=1
let ctot = 1/((2*pi*fmin)^2*0.78e-9)*1e15
echo "f_c0_f0_ghz = $&fmin"
echo "c_total_c0_f0_ff = $&ctot"
alter vc4 dc = $vdv
alter vc3 dc = $vdv
alter vc2 dc = $vdv
alter vc1 dc = $vdv
alter vc0 dc = $vdv
alter vf5 dc = $vdv
alter vf4 dc = $vdv
alter vf3 dc = $vdv
alter vf2 dc = $vdv
alter vf1 dc = $vdv
alter vf0 dc = $vdv
ac lin 401 4.8e9 7e9
let yi = imag(1/((v(a1)-v(b1))/1m))
meas ac fmax when yi=0 rise=1
let ctot2 = 1/((2*pi*fmax)^2*0.78e-9)*1e15
echo "f_c31_f63_ghz = $&fmax"
echo "c_total_c31_f63_ff = $&ctot2"
echo "done = 1"
quit
.endc
.end
