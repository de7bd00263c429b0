* bench: bbpd window samplers -- win_early / win_late for div_clk edges inside and outside the window
* (Ditmo architecture, "Detector, lock range, trim and tracking" item 3; second review of the plan,
* case 3). One corner, tt while designing. Codes: coarse 16, fine 32.
*
* For each mode (mode_hi high, then low) the bench bisects three flip points of the div_clk edge
* time tdiv (after the ref_clk edge, pin to pin) to < 0.1 ps: the main one (bb_late), the early
* window edge (win_early) and the late window edge (win_late). W early = main - early flip,
* W late = late flip - main: the window at the sampler level, referred to the div_clk pin.
* Then four runs place the edge at -out, -in, +in, +out ps from the main flip
* (mode_hi high: in 40, out 83; low: in 60, out 125) and read both flags twice (just after the
* retime edge and just before the next). The preset cycle before each test sets the opposite
* answer on the flag under test, so a flag that does not change fails.
* Want: -out: win_early 1, win_late 0; -in and +in: 0, 0; +out: 0, 1.
* Figures: w_hi_early_ps, w_hi_late_ps, w_lo_early_ps, w_lo_late_ps; flip_hi_ps, flip_lo_ps (main
* flip, pin to pin); errors (wrong flag readings over both modes, bar 0).
.include header.spice
.include cells.spice
.param tdiv=380p tpre=280p mhi=1
.option method=trap reltol=1e-4
Vdd vdd 0 {vdd}
* ref_clk and div_clk: sources with 30 ps edges through 100 um of wire (20 fF) behind 100 ohm
Vref refsrc 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refsrc ref_clk 100
Cref ref_clk 0 20f
* div_clk: cycle 0 edge at tpre (preset), cycles 1 and 2 at tdiv after the reference edge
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
let vh = 0.6
let errors = 0
compose modes values 1 0
compose wnom values 60e-12 90e-12
compose win values 40e-12 60e-12
compose wout values 83e-12 125e-12
compose res values 0 0 0 0 0 0
let m = 0
while m lt 2
  let mv = modes[m]
  alterparam mhi = $&mv
  * ---- first guess of the main flip: clock delay minus the main branch's div path delay
  alterparam tdiv = 380e-12
  alterparam tpre = 280e-12
  reset
  tran 5p 7.7n 0 5p
  meas tran tr1 when v(ref_clk)=0.6 rise=2
  meas tran tc1 when v(xdut.clk)=0.6 rise=2
  meas tran td1 when v(div_clk)=0.6 rise=2
  meas tran tm1 when v(xdut.dm)=0.6 rise=2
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
    * k = -2, -1: bracket checks at lo and hi; k = 0..10: 11 halvings of 200 or 70 ps (< 0.1 ps)
    let k = -2
    while k lt 11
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
  let m = m + 1
end
let v1 = (res[0] - res[1]) * 1e12
echo "w_hi_early_ps = $&v1"
let v1 = (res[2] - res[0]) * 1e12
echo "w_hi_late_ps = $&v1"
let v1 = (res[3] - res[4]) * 1e12
echo "w_lo_early_ps = $&v1"
let v1 = (res[5] - res[3]) * 1e12
echo "w_lo_late_ps = $&v1"
let v1 = res[0] * 1e12
echo "flip_hi_ps = $&v1"
let v1 = res[3] * 1e12
echo "flip_lo_ps = $&v1"
echo "errors = $&errors"
quit
.endc
.end
