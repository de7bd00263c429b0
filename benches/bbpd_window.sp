* bench: bbpd window samplers -- win_early / win_late for div_clk edges inside and outside the window
* Any corner: every threshold is the run's own vdd / 2. Codes: coarse 16, fine 32.
*
* For each mode from m0 to m1 - 1 (0: mode_hi high, 1: low) the bench bisects three flip points of
* the div_clk edge time tdiv (after the ref_clk edge, pin to pin): the main one (bb_late, 200 ps
* bracket, 8 halvings: 0.78 ps) and the early (win_early) and late (win_late) window edges (70 ps
* brackets, 7 halvings: 0.55 ps), so each W below is within 0.7 ps. W early = main - early flip,
* W late = late flip - main: the window at the sampler level, referred to the div_clk pin.
* Then four runs place the edge at -out, -in, +in, +out ps from the main flip
* (mode_hi high: in 40, out 83; low: in 60, out 125) and read both flags twice (just after the
* retime edge and just before the next). The preset cycle before each test sets the opposite
* answer on the flag under test, so a flag that does not change fails.
* Want: -out: win_early 1, win_late 0; -in and +in: 0, 0; +out: 0, 1.
* Figures, by mode run: w_hi_early_ps, w_hi_late_ps, flip_hi_ps (main flip, pin to pin),
* errors_hi; w_lo_early_ps, w_lo_late_ps, flip_lo_ps, errors_lo; errors (wrong flag readings and
* bracket misses of the modes run, bar 0).
.include header.spice
.include cells.spice
.param tdiv=380p tpre=280p mhi=1 m0=0 m1=2
.csparam vh = {vdd/2}
.csparam vdd_v = {vdd}
.csparam mfirst = {m0}
.csparam mend = {m1}
.option method=trap reltol=1e-4
Vdd vdd 0 {vdd}
* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF)
Vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref refsrc ref_clk 50
Cref ref_clk 0 20f
* div_clk: cycle 0 edge at tpre (preset), cycles 1 and 2 at tdiv after the reference edge;
* 30 ps edges behind 100 ohm and 100 um of wire
Vdiv divsrc 0 pwl(0 0 {1n+tpre} 0 {1n+tpre+30p} {vdd} {3n+tpre} {vdd} {3n+tpre+30p} 0
+ {5n+tdiv} 0 {5n+tdiv+30p} {vdd} {7n+tdiv} {vdd} {7n+tdiv+30p} 0
+ {9n+tdiv} 0 {9n+tdiv+30p} {vdd} {11n+tdiv} {vdd} {11n+tdiv+30p} 0)
Rdiv divsrc div_clk 100
Cdiv div_clk 0 20f
* codes: coarse 16, fine 32; mode_hi from the parameter mhi
Vhi hi 0 {vdd}
Vlo lo 0 0
Vmode mode_hi 0 {mhi*vdd}
* outputs into the 150 um lines to the logic (30 fF each)
Cbb bb_late 0 30f
Cwe win_early 0 30f
Cwl win_late 0 30f
Xdut ref_clk div_clk hi lo lo lo lo hi lo lo lo lo lo mode_hi bb_late win_early win_late vdd 0 bbpd
.control
save ref_clk div_clk bb_late win_early win_late xdut.clk xdut.dm
let errors = 0
let merr = 0
compose modes values 1 0
compose wnom values 60e-12 90e-12
compose win values 40e-12 60e-12
compose wout values 83e-12 125e-12
compose res values 0 0 0 0 0 0
let m = mfirst
while m lt mend
  let merr = errors
  let mv = modes[m]
  alterparam mhi = $&mv
  * ---- first guess of the main flip: clock delay minus the main branch's div path delay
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
  * ---- three bisections: s = 0 main (bb_late), 1 early (win_early), 2 late (win_late)
  let s = 0
  while s lt 3
    if s eq 0
      let c = guess + 50e-12
      let span = 100e-12
    end
    if s eq 1
      let c = tz - wnom[m]
      let span = 35e-12
    end
    if s eq 2
      let c = tz + wnom[m]
      let span = 35e-12
    end
    let lo = c - span
    let hi = c + span
    * k = -2, -1: bracket checks at lo and hi; then 8 halvings of 200 ps or 7 of 70 ps
    let kend = 7
    if s eq 0
      let kend = 8
    end
    let k = -2
    while k lt kend
      if k eq -2
        let mid = lo
      end
      if k eq -1
        let mid = hi
      end
      if k ge 0
        let mid = (lo + hi) / 2
      end
      let tp = mid - 200e-12
      alterparam tdiv = $&mid
      alterparam tpre = $&tp
      reset
      tran 5p 7.7n 0 5p
      meas tran b0 find v(bb_late) at=7.6n
      meas tran b1 find v(win_early) at=7.6n
      meas tran b2 find v(win_late) at=7.6n
      set sb0 = $&b0
      set sb1 = $&b1
      set sb2 = $&b2
      destroy all
      setplot const
      let rb0 = $sb0
      let rb1 = $sb1
      let rb2 = $sb2
      * late side of the flip under test
      let lateside = rb0 gt vh
      if s eq 1
        let lateside = rb1 lt vh
      end
      if s eq 2
        let lateside = rb2 gt vh
      end
      if k eq -2
        if lateside
          let errors = errors + 1
          echo "bisection $&s mode $&mv: low end of the bracket reads late"
        end
      end
      if k eq -1
        if lateside eq 0
          let errors = errors + 1
          echo "bisection $&s mode $&mv: high end of the bracket reads early"
        end
      end
      if k ge 0
        if lateside
          let hi = mid
        else
          let lo = mid
        end
      end
      let k = k + 1
    end
    let flip = (lo + hi) / 2
    if s eq 0
      let tz = flip
    end
    let res[3 * m + s] = flip
    let s = s + 1
  end
  * ---- the four offsets
  let j = 0
  while j lt 4
    if j eq 0
      let x = -wout[m]
      let tp = tz
      let we = 1
      let wl = 0
    end
    if j eq 1
      let x = -win[m]
      let tp = tz - 200e-12
      let we = 0
      let wl = 0
    end
    if j eq 2
      let x = win[m]
      let tp = tz + 200e-12
      let we = 0
      let wl = 0
    end
    if j eq 3
      let x = wout[m]
      let tp = tz
      let we = 0
      let wl = 1
    end
    let tt = tz + x
    alterparam tdiv = $&tt
    alterparam tpre = $&tp
    reset
    tran 5p 10.9n 0 5p
    meas tran e1 find v(win_early) at=7.6n
    meas tran e2 find v(win_early) at=10.85n
    meas tran l1 find v(win_late) at=7.6n
    meas tran l2 find v(win_late) at=10.85n
    set se1 = $&e1
    set se2 = $&e2
    set sl1 = $&l1
    set sl2 = $&l2
    destroy all
    setplot const
    let ge1 = $se1 gt vh
    let ge2 = $se2 gt vh
    let gl1 = $sl1 gt vh
    let gl2 = $sl2 gt vh
    let bad = (ge1 ne we) + (ge2 ne we) + (gl1 ne wl) + (gl2 ne wl)
    let errors = errors + bad
    echo "mode_hi $&mv offset $&x s: win_early $&ge1 $&ge2 (want $&we), win_late $&gl1 $&gl2 (want $&wl)"
    let j = j + 1
  end
  let merr = errors - merr
  let v1 = (res[3 * m] - res[3 * m + 1]) * 1e12
  let v2 = (res[3 * m + 2] - res[3 * m]) * 1e12
  let v3 = res[3 * m] * 1e12
  if m eq 0
    echo "w_hi_early_ps = $&v1"
    echo "w_hi_late_ps = $&v2"
    echo "flip_hi_ps = $&v3"
    echo "errors_hi = $&merr"
  else
    echo "w_lo_early_ps = $&v1"
    echo "w_lo_late_ps = $&v2"
    echo "flip_lo_ps = $&v3"
    echo "errors_lo = $&merr"
  end
  let m = m + 1
end
echo "vdd_v = $&vdd_v"
echo "errors = $&errors"
quit
.endc
.end
