* bench: bbpd at DTC code 0 -- the detector's zero, its polarity and its decision noise
* The divided edge tdiv after the reference edge (div_clk pin against ref_clk pin, 50 % of vdd) at
* which bb_late flips is bisected to < 0.08 ps; the reading at each end of the bracket gives the
* polarity (+1: bb_late high for a late divided edge). The cycle before each test presets the
* latch and the flops with an edge 150 ps before the test point. Decision noise: the div_clk pin held where the
* main sampler's inputs cross (dc sweep), .noise of v(dm) - v(dmb) from 1 MHz to 100 GHz at that
* bias, integrated, over the slope of v(dm) - v(dmb) at its crossing in the flipping run.
* Figures: flip_ps, pol, slope_v_per_ps, vtrip_v, onoise_v, noise_ps, errors (bracket).
.include header.spice
.include cells.spice
.param tdiv=380p tpre=530p vdc=0
.option method=trap reltol=1e-4
Vdd vdd 0 {vdd}
* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF), as the DTC
* sweep's; div_clk: 30 ps edges behind 100 ohm and 100 um of wire
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref refsrc ref_clk 50
Cref ref_clk 0 20f
* div_clk: cycle 0 edge at tpre (preset), cycles 1 and 2 at tdiv after the reference edge
Vdiv divsrc 0 dc {vdc} ac 1 pwl(0 0 {1n+tpre} 0 {1n+tpre+30p} {vdd} {3n+tpre} {vdd} {3n+tpre+30p} 0
+ {5n+tdiv} 0 {5n+tdiv+30p} {vdd} {7n+tdiv} {vdd} {7n+tdiv+30p} 0
+ {9n+tdiv} 0 {9n+tdiv+30p} {vdd} {11n+tdiv} {vdd} {11n+tdiv+30p} 0)
Rdiv divsrc div_clk 100
Cdiv div_clk 0 20f
* codes: coarse 0, fine 0; mode_hi high
Vhi hi 0 {vdd}
Vlo lo 0 0
Cbb bb_late 0 30f
Cwe win_early 0 30f
Cwl win_late 0 30f
Xdut ref_clk div_clk lo lo lo lo lo lo lo lo lo lo lo hi bb_late win_early win_late vdd 0 bbpd
.control
save vdd ref_clk div_clk bb_late xdut.clk xdut.dm xdut.dmb
* ---- vdd and a first guess: clock delay minus the main branch's div path delay
alterparam tdiv = 380e-12
reset
tran 5p 7.7n 0 5p
let vh = v(vdd)[0] / 2
set svh = $&vh
meas tran tr1 when v(ref_clk)=$svh rise=2
meas tran tc1 when v(xdut.clk)=$svh rise=2
meas tran td1 when v(div_clk)=$svh rise=2
meas tran tm1 when v(xdut.dm)=$svh rise=2
let g = tc1 - tr1 - (tm1 - td1)
set gs = $&g
destroy all
setplot const
let vh = $svh
let errors = 0
let guess = $gs
let lo = guess - 100e-12
let hi = guess + 200e-12
* ---- the bracket's ends; each run's preset edge comes 150 ps before its test point
let tp = hi - 150e-12
alterparam tdiv = $&hi
alterparam tpre = $&tp
reset
tran 5p 7.7n 0 5p
meas tran b find v(bb_late) at=7.6n
set bs = $&b
destroy all
setplot const
let bhi = $bs gt vh
let tp = lo - 150e-12
alterparam tdiv = $&lo
alterparam tpre = $&tp
reset
tran 5p 7.7n 0 5p
meas tran b find v(bb_late) at=7.6n
set bs = $&b
destroy all
setplot const
let blo = $bs gt vh
if blo eq bhi
  let errors = errors + 1
  echo "bracket: both ends read $&blo"
end
* ---- bisection, 12 halvings of 300 ps: < 0.08 ps
let k = 0
while k lt 12
  let mid = (lo + hi) / 2
  let tp = mid - 150e-12
  alterparam tdiv = $&mid
  alterparam tpre = $&tp
  reset
  tran 5p 7.7n 0 5p
  meas tran b find v(bb_late) at=7.6n
  set bs = $&b
  destroy all
  setplot const
  let bm = $bs gt vh
  if bm eq bhi
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let tz = (lo + hi) / 2
* ---- at the flip: the pins' edge times and the slope of v(dm) - v(dmb) at its crossing
let tp = tz - 150e-12
alterparam tdiv = $&tz
alterparam tpre = $&tp
reset
tran 1p 7.7n 0 1p
meas tran tr1 when v(ref_clk)=$svh rise=2
meas tran td1 when v(div_clk)=$svh rise=2
let dd = v(xdut.dm) - v(xdut.dmb)
meas tran tx1 when dd=0 rise=1 td=4.9n
let tx0 = tx1 - 2e-12
let tx2 = tx1 + 2e-12
meas tran d0 find dd at=$&tx0
meas tran d2 find dd at=$&tx2
let f1 = td1 - tr1
let sl = (d2 - d0) / 4e-12
set s1 = $&f1
set s2 = $&sl
destroy all
setplot const
let flip = $s1
let slope = $s2
* ---- decision noise: div_clk held where the main sampler's inputs cross
alterparam tdiv = 380e-12
reset
let vdv = 2 * vh
dc Vdiv 0 $&vdv 2m
let dd = v(xdut.dm) - v(xdut.dmb)
meas dc vt when dd=0 cross=1
set svt = $&vt
destroy all
setplot const
let vtrip = $svt
alter Vdiv dc = $svt
noise v(xdut.dm, xdut.dmb) Vdiv dec 10 1meg 100g
setplot noise2
set son = $&onoise_total
setplot const
let onoise = $son
let noise = onoise / abs(slope)
let pol = 2 * bhi - 1
let v1 = flip * 1e12
echo "flip_ps = $&v1"
echo "pol = $&pol"
let v1 = slope * 1e-12
echo "slope_v_per_ps = $&v1"
echo "vtrip_v = $&vtrip"
echo "onoise_v = $&onoise"
let v1 = noise * 1e12
echo "noise_ps = $&v1"
echo "errors = $&errors"
quit
.endc
.end
