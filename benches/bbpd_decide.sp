* bench: bbpd decisions -- bb_late for a div_clk edge at known offsets from the main sampling instant
* Any corner: every threshold is the run's own vdd / 2. Codes: coarse 16, fine 32 (mid-scale);
* mode_hi high.
*
* The main sampling instant is found, not assumed: the div_clk edge time tdiv (after the ref_clk
* edge, both at the pins) at which bb_late flips is bisected to < 0.01 ps (18 runs). Then six runs
* place the edge at -20, -5, -1, +1, +5, +20 ps from it and check bb_late: 0 for an edge before the
* instant (div_clk already high: the divided edge is early), 1 after it. In each run the cycle
* before the test presets the latch and the flops to the opposite answer, so a decision that does
* not change the latch fails. bb_late is read twice: just after the retime edge (falling ref_clk)
* and just before the next one (stable for a period).
* Figures:
*   flip_ps        div_clk edge after the ref_clk edge (pin to pin) at which bb_late flips
*   sa_offset_ps   crossing of the main sampler's inputs (dm = dmb) minus its clock edge, at the flip
*   errors         wrong bb_late readings over the six offsets, two readings each (bar: 0)
*   tres_1ps_ps    sampler resolution (clock edge to |outp - outn| = vdd/2) at +-1 ps, mean
*   tres_5ps_ps    the same at +-5 ps
*   tres_flip_ps   resolution at the bisection's last point (< 0.01 ps from the flip)
*   tau_ps         regeneration time constant: (tres_1ps - tres_5ps) / ln 5
*   bracket_fs     width of the final bisection bracket (the flip lies inside it)
*   t_left_ps      time from the sampler clock edge to the retime edge (ref_clk falling, inside)
*   unc_log10_s    log10 of the offset band (s) whose resolution would outlast t_left less 60 ps
*                  for the latch and flop: 2 x 1 ps x exp(-(t_left - 60 ps - tres_1ps) / tau).
*                  The deterministic metastability band; noise is not simulated here.
*   tq_ps          bb_late change after the falling ref_clk edge (pin, 50 %) in the flipping run
*   power_uw       vdd supply power over one reference period with bb_late flipping
.include header.spice
.include cells.spice
.param tdiv=380p tpre=280p
.csparam vh = {vdd/2}
.option method=trap reltol=1e-4
Vdd vdd 0 {vdd}
* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF, 0.2 fF/um);
* div_clk: 30 ps edges behind 100 ohm and 100 um of wire
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref refsrc ref_clk 50
Cref ref_clk 0 20f
* div_clk: cycle 0 edge at tpre (preset), cycles 1 and 2 at tdiv after the reference edge
Vdiv divsrc 0 pwl(0 0 {1n+tpre} 0 {1n+tpre+30p} {vdd} {3n+tpre} {vdd} {3n+tpre+30p} 0
+ {5n+tdiv} 0 {5n+tdiv+30p} {vdd} {7n+tdiv} {vdd} {7n+tdiv+30p} 0
+ {9n+tdiv} 0 {9n+tdiv+30p} {vdd} {11n+tdiv} {vdd} {11n+tdiv+30p} 0)
Rdiv divsrc div_clk 100
Cdiv div_clk 0 20f
* codes: coarse 16, fine 32; mode_hi high
Vhi hi 0 {vdd}
Vlo lo 0 0
* outputs into the 150 um lines to the logic (30 fF each)
Cbb bb_late 0 30f
Cwe win_early 0 30f
Cwl win_late 0 30f
Xdut ref_clk div_clk hi lo lo lo lo hi lo lo lo lo lo hi bb_late win_early win_late vdd 0 bbpd
.control
save vdd ref_clk div_clk bb_late xdut.clk xdut.dm xdut.dmb xdut.xsm.outn xdut.xsm.outp xdut.rckp vdd#branch
let errors = 0
* ---- first guess: clock delay minus the main branch's div path delay
alterparam tdiv = 380e-12
alterparam tpre = 280e-12
reset
tran 5p 7.7n 0 5p
meas tran tr1 when v(ref_clk)=$&vh rise=2
meas tran tc1 when v(xdut.clk)=$&vh rise=2
meas tran td1 when v(div_clk)=$&vh rise=2
meas tran tm1 when v(xdut.dm)=$&vh rise=2
let g = tc1 - tr1 - (tm1 - td1)
set gs = $&g
destroy all
setplot const
let guess = $gs
* the sampler integrates over its evaluation, so its instant lies ~50 ps after the clock's 50 %
* point (run build/runs/bbpd/sa): bracket wider on the late side
let lo = guess - 50e-12
let hi = guess + 150e-12
* ---- bracket check: lo must read 0 (early edge), hi must read 1
let tp = lo - 150e-12
alterparam tdiv = $&lo
alterparam tpre = $&tp
reset
tran 5p 7.7n 0 5p
meas tran b find v(bb_late) at=7.6n
set bs = $&b
destroy all
setplot const
let blo = $bs
let tp = hi + 150e-12
alterparam tdiv = $&hi
alterparam tpre = $&tp
reset
tran 5p 7.7n 0 5p
meas tran b find v(bb_late) at=7.6n
set bs = $&b
destroy all
setplot const
let bhi = $bs
if blo gt vh
  let errors = errors + 1
  echo "bracket: low end read late"
end
if bhi lt vh
  let errors = errors + 1
  echo "bracket: high end read early"
end
* ---- bisection, 15 halvings of 200 ps: < 0.007 ps
let k = 0
while k lt 15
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
  let bm = $bs
  if bm gt vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let tz = (lo + hi) / 2
let bracket = hi - lo
* ---- at the flip: sampler offset, resolution, the pins' edge times
let tp = tz - 150e-12
alterparam tdiv = $&tz
alterparam tpre = $&tp
reset
tran 5p 7.7n 0 5p
meas tran tr1 when v(ref_clk)=$&vh rise=2
meas tran td1 when v(div_clk)=$&vh rise=2
meas tran tc1 when v(xdut.clk)=$&vh rise=2
meas tran tx1 when v(xdut.dm)=v(xdut.dmb) td=4.9n
let dd = abs(v(xdut.xsm.outn) - v(xdut.xsm.outp))
meas tran ts1 when dd=$&vh rise=1 td=$&tc1
let f1 = td1 - tr1
let f2 = tx1 - tc1
let f3 = ts1 - tc1
set s1 = $&f1
set s2 = $&f2
set s3 = $&f3
destroy all
setplot const
let flip = $s1
let saoff = $s2
let tresflip = $s3
* ---- the six offsets
compose offs values (-20e-12) (-5e-12) (-1e-12) 1e-12 5e-12 20e-12
let tres1 = 0
let tres5 = 0
let j = 0
while j lt 6
  let x = offs[j]
  let tt = tz + x
  if x lt 0
    let tp = tz + 150e-12
    let want = 0
  else
    let tp = tz - 150e-12
    let want = 1
  end
  alterparam tdiv = $&tt
  alterparam tpre = $&tp
  reset
  tran 5p 10.9n 0 5p
  meas tran b1 find v(bb_late) at=7.6n
  meas tran b2 find v(bb_late) at=10.85n
  meas tran tc1 when v(xdut.clk)=$&vh rise=2
  let dd = abs(v(xdut.xsm.outn) - v(xdut.xsm.outp))
  meas tran ts1 when dd=$&vh rise=1 td=$&tc1
  meas tran tf1 when v(ref_clk)=$&vh fall=2
  meas tran tq when v(bb_late)=$&vh cross=1 td=6n
  meas tran tk1 when v(xdut.rckp)=$&vh fall=2
  meas tran iavg avg vdd#branch from=5n to=9n
  meas tran vddv find v(vdd) at=1n
  let r = ts1 - tc1
  let q = tq - tf1
  let left = tk1 - tc1
  let p = -iavg * vddv
  set sb1 = $&b1
  set sb2 = $&b2
  set sr = $&r
  set sq = $&q
  set sl = $&left
  set sp = $&p
  destroy all
  setplot const
  let rb1 = $sb1
  let rb2 = $sb2
  let got1 = rb1 gt vh
  let got2 = rb2 gt vh
  if got1 ne want
    let errors = errors + 1
  end
  if got2 ne want
    let errors = errors + 1
  end
  echo "offset $&x s: bb_late $&got1 $&got2 (want $&want), resolution $sr s"
  if abs(x) lt 2e-12
    let tres1 = tres1 + $sr / 2
  end
  if abs(abs(x) - 5e-12) lt 1e-13
    let tres5 = tres5 + $sr / 2
  end
  if j eq 4
    let tqv = $sq
    let tleft = $sl
    let pw = $sp
  end
  let j = j + 1
end
let tau = (tres1 - tres5) / ln(5)
let unc = log10(2e-12) - (tleft - 60e-12 - tres1) / tau / ln(10)
let v1 = flip * 1e12
echo "flip_ps = $&v1"
let v1 = saoff * 1e12
echo "sa_offset_ps = $&v1"
echo "errors = $&errors"
let v1 = tres1 * 1e12
echo "tres_1ps_ps = $&v1"
let v1 = tres5 * 1e12
echo "tres_5ps_ps = $&v1"
let v1 = tresflip * 1e12
echo "tres_flip_ps = $&v1"
let v1 = tau * 1e12
echo "tau_ps = $&v1"
let v1 = bracket * 1e15
echo "bracket_fs = $&v1"
let v1 = tleft * 1e12
echo "t_left_ps = $&v1"
echo "unc_log10_s = $&unc"
let v1 = tqv * 1e12
echo "tq_ps = $&v1"
let v1 = pw * 1e6
echo "power_uw = $&v1"
quit
.endc
.end
