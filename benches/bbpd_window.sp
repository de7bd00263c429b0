* bench: bbpd window samplers -- win_early / win_late for div_clk edges inside and outside the window
* Any corner: every threshold is the run's own vdd / 2. Codes: coarse 16, fine 32.
*
* For each mode from m0 to m1 - 1 (0: mode_hi high, 1: low) the bench bisects three flip points of
* the div_clk edge time (after the ref_clk edge, source to source): the main one (bb_late) and the
* early (win_early) and late (win_late) window edges. W early = main - early flip, W late = late
* flip - main: the window at the sampler level, referred to the div_clk pin.
*
* Each transient starts from the operating point with ref_clk and div_clk high, so the samplers'
* first precharge lasts a reference low phase (2 ns) as in the running detector; an operating point
* with the clocks low would precharge for ever and moved the main flip by 4.4 ps (tt). Test cycle k
* follows at 2.2 ns + 4 ns k, and the flags are read at the retimed outputs 2.6 ns after the cycle's
* reference edge (just after the retime edge) and, for the half-slip cycles, again 5.85 ns after it
* (just before the next retime edge). The samplers precharge before every decision and their
* latches sit behind isolation inverters, so a cycle's decision does not lean on the one before.
*
* Transients of a mode (12, 20 reference cycles):
* 1. guess: one cycle, edge at 20 ps, so that dm, de and dl cross vdd/2 well before the sampler
*    clock; it measures the clock, its last stage's delay (nf to clk) and the three sampler inputs.
*    The main flip lies the sampler's own instant after the clock: 0.82 to 1.34 stage delays, and
*    each window flip 4.2 ps inside to 0.25 ps outside the branch step (te - tm, tm - tl), at tt,
*    ss, ff, ss -40 C and ff 125 C (runs of this bench, 2026-12-23).
* 2. main: a bracket 0.65 to 1.6 stage delays after the guess crossing, one transient a halving:
*    7 halvings (0.43 ps tt, 0.59 ss, 0.31 ff).
* 3. window: brackets of 10 ps, 2.5 ps outside to 7.5 ps inside the branch step; the first
*    halvings share a transient with the half-slip cycles at -out, -in, +out, +in from the main flip
*    (mode_hi high: in 40, out 83 ps; low: in 60, out 125 ps), then one transient a halving of
*    both: 4 halvings (0.63 ps). So each W is within 0.61 ps (ss; 0.53 at tt).
* 4. bracket ends: an end that no halving moved is run last (one transient for all, none when
*    every end moved), and an end that reads the wrong side counts as an error.
* Each half-slip cycle follows one that leaves the opposite answer on the flag under test (-out
* follows the late window's halving cycle), so a flag that does not change fails.
* Want: -out: win_early 1, win_late 0; -in: 0, 0; +out: 0, 1; +in: 0, 0.
* Figures, by mode run: w_hi_early_ps, w_hi_late_ps, flip_hi_ps (main flip, source to source),
* errors_hi, steps_hi (time points of all runs); the same with lo; errors (wrong flag readings
* and bracket misses of the modes run, bar 0).
.include header.spice
.include cells.spice
.param e0=380p e1=380p e2=380p e3=380p e4=380p e5=380p
.param mhi=1 m0=0 m1=2
.csparam vh = {vdd/2}
.csparam vdd_v = {vdd}
.csparam mfirst = {m0}
.csparam mend = {m1}
.option method=trap reltol=1e-4
Vdd vdd 0 {vdd}
* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF); high at
* the operating point, falling at 0.2 ns, rising at 2.2 ns + 4 ns k for test cycle k
Vref refsrc 0 pulse({vdd} 0 0.2n 50p 50p 1.95n 4n)
Rref refsrc ref_clk 50
Cref ref_clk 0 20f
* div_clk: high at the operating point and falling at e0, 2.2 ns before the first test edge; test
* cycle k rises e_k after its reference edge and stays high for 2 ns; 30 ps edges behind 100 ohm
* and 100 um of wire
Vdiv divsrc 0 pwl(0 {vdd} {e0} {vdd} {e0+30p} 0
+ {2.2n+e0} 0 {2.23n+e0} {vdd} {4.2n+e0} {vdd} {4.23n+e0} 0
+ {6.2n+e1} 0 {6.23n+e1} {vdd} {8.2n+e1} {vdd} {8.23n+e1} 0
+ {10.2n+e2} 0 {10.23n+e2} {vdd} {12.2n+e2} {vdd} {12.23n+e2} 0
+ {14.2n+e3} 0 {14.23n+e3} {vdd} {16.2n+e3} {vdd} {16.23n+e3} 0
+ {18.2n+e4} 0 {18.23n+e4} {vdd} {20.2n+e4} {vdd} {20.23n+e4} 0
+ {22.2n+e5} 0 {22.23n+e5} {vdd} {24.2n+e5} {vdd} {24.23n+e5} 0)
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
save ref_clk div_clk bb_late win_early win_late xdut.nf xdut.clk xdut.dm xdut.de xdut.dl
let errors = 0
compose modes values 1 0
compose win values 40e-12 60e-12
compose wout values 83e-12 125e-12
* halvings: main, window
let nmain = 7
let nwin = 4
let m = mfirst
while m lt mend
  let merr = errors
  let steps = 0
  let mv = modes[m]
  alterparam mhi = $&mv
  * ph: 0 guess, 1 main halving, 2 window halvings and half-slip cycles, 3 window halving,
  * 4 bracket ends never moved, 5 done
  let ph = 0
  let k = 0
  * bracket ends moved by a halving: main, early, late (low, high)
  compose moved values 0 0 0 0 0 0
  while ph lt 5
    let rp = ph
    * ---- edges of this run's cycles (ev has at least two elements: ngspice cannot index a
    * scalar)
    if ph eq 0
      compose ev values 20e-12 20e-12
      let nc = 1
    end
    if ph eq 1
      compose ev values 0 0
      let nc = 1
      let ev[0] = (lo + hi) / 2
      let ev[1] = ev[0]
    end
    if ph eq 2
      compose ev values 0 0 0 0 0 0
      let nc = 6
      let ev[0] = (llo + lhi) / 2
      let ev[1] = tz - wout[m]
      let ev[2] = tz - win[m]
      let ev[3] = tz + wout[m]
      let ev[4] = tz + win[m]
      let ev[5] = (elo + ehi) / 2
    end
    if ph eq 3
      compose ev values 0 0
      let nc = 2
      let ev[0] = (elo + ehi) / 2
      let ev[1] = (llo + lhi) / 2
    end
    if ph eq 4
      * ends: 0 main low, 1 main high, 2 early low, 3 early high, 4 late low, 5 late high
      compose ev values 0 0 0 0 0 0
      compose ends values 0 0 0 0 0 0
      compose endv values 0 0 0 0 0 0
      let endv[0] = lo
      let endv[1] = hi
      let endv[2] = elo
      let endv[3] = ehi
      let endv[4] = llo
      let endv[5] = lhi
      let nc = 0
      let i = 0
      while i lt 6
        if moved[i] eq 0
          let ev[nc] = endv[i]
          let ends[nc] = i
          let nc = nc + 1
        end
        let i = i + 1
      end
      if nc eq 0
        let ph = 5
      end
    end
    if ph lt 5
      let pe = vector(6) * 0 + ev[nc - 1]
      let j = 0
      while j lt nc
        let pe[j] = ev[j]
        let j = j + 1
      end
      let p0 = pe[0]
      let p1 = pe[1]
      let p2 = pe[2]
      let p3 = pe[3]
      let p4 = pe[4]
      let p5 = pe[5]
      alterparam e0 = $&p0
      alterparam e1 = $&p1
      alterparam e2 = $&p2
      alterparam e3 = $&p3
      alterparam e4 = $&p4
      alterparam e5 = $&p5
      let tstop = 4.85e-9 + 4e-9 * (nc - 1)
      if ph eq 0
        let tstop = 3.8e-9
      end
      reset
      tran 5p $&tstop 0 5p
      * ---- flags of each cycle: a just after its retime edge, b just before the next (0: low,
      * 1: high, 2: not read; no negative numbers: compose would read "1 -1" as 1 - 1)
      let fa0 = vector(nc + 1) * 0 + 2
      let fa1 = vector(nc + 1) * 0 + 2
      let fa2 = vector(nc + 1) * 0 + 2
      let fb1 = vector(nc + 1) * 0 + 2
      let fb2 = vector(nc + 1) * 0 + 2
      let j = 0
      while j lt nc
        if ph gt 0
          let ta = 4.8e-9 + 4e-9 * j
          unlet b0 b1 b2
          meas tran b0 find v(bb_late) at=$&ta
          meas tran b1 find v(win_early) at=$&ta
          meas tran b2 find v(win_late) at=$&ta
          let fa0[j] = b0 gt vh
          let fa1[j] = b1 gt vh
          let fa2[j] = b2 gt vh
        end
        if j lt nc - 1
          let tb = 8.05e-9 + 4e-9 * j
          unlet b1 b2
          meas tran b1 find v(win_early) at=$&tb
          meas tran b2 find v(win_late) at=$&tb
          let fb1[j] = b1 gt vh
          let fb2[j] = b2 gt vh
        end
        let j = j + 1
      end
      * ---- guess: clock, its last stage's delay and the sampler inputs
      let g0 = 0
      let g1 = 0
      let g2 = 0
      let g3 = 0
      if ph eq 0
        meas tran tn when v(xdut.nf)=$&vh fall=1
        meas tran tc when v(xdut.clk)=$&vh rise=1
        meas tran tm when v(xdut.dm)=$&vh rise=1
        meas tran te when v(xdut.de)=$&vh rise=1
        meas tran tl when v(xdut.dl)=$&vh rise=1
        let g0 = 20e-12 + tc - tm
        let g1 = tc - tn
        let g2 = te - tm
        let g3 = tm - tl
      end
      let n = length(time)
      set sa0 = ( $&fa0 )
      set sa1 = ( $&fa1 )
      set sa2 = ( $&fa2 )
      set sb1 = ( $&fb1 )
      set sb2 = ( $&fb2 )
      set sg0 = $&g0
      set sg1 = $&g1
      set sg2 = $&g2
      set sg3 = $&g3
      set sn = $&n
      destroy all
      setplot const
      compose fa0 values $sa0
      compose fa1 values $sa1
      compose fa2 values $sa2
      compose fb1 values $sb1
      compose fb2 values $sb2
      let steps = steps + $sn
    end
    * ---- guess: the main bracket
    if rp eq 0
      let guess = $sg0
      let tstage = $sg1
      let step_e = $sg2
      let step_l = $sg3
      let lo = guess + 0.65 * tstage
      let hi = guess + 1.6 * tstage
      let k = 0
      let ph = 1
    end
    * ---- main halving (bb_late high: the late side); then the window brackets
    if rp eq 1
      if fa0[0] eq 1
        let hi = ev[0]
        let moved[1] = 1
      else
        let lo = ev[0]
        let moved[0] = 1
      end
      let k = k + 1
      if k eq nmain
        let tz = (lo + hi) / 2
        let elo = tz - step_e - 2.5e-12
        let ehi = tz - step_e + 7.5e-12
        let llo = tz + step_l - 7.5e-12
        let lhi = tz + step_l + 2.5e-12
        let k = 0
        let ph = 2
      end
    end
    * ---- half-slip cycles
    if rp eq 2
      compose hj values 1 2 3 4
      compose we values 1 0 0 0
      compose wl values 0 0 1 0
      let i = 0
      while i lt 4
        let j = hj[i]
        let x = (ev[j] - tz) * 1e12
        let a1 = fa1[j]
        let b1 = fb1[j]
        let a2 = fa2[j]
        let b2 = fb2[j]
        let w1 = we[i]
        let w2 = wl[i]
        let errors = errors + (a1 ne w1) + (b1 ne w1) + (a2 ne w2) + (b2 ne w2)
        echo "mode_hi $&mv, edge $&x ps from the main flip: win_early $&a1 $&b1 (want $&w1), win_late $&a2 $&b2 (want $&w2)"
        let i = i + 1
      end
      let je = 5
      let jl = 0
    end
    if rp eq 3
      let je = 0
      let jl = 1
    end
    * ---- window halvings (win_early low and win_late high: the late sides)
    if rp gt 1
      if rp lt 4
        if fa1[je] eq 0
          let ehi = ev[je]
          let moved[3] = 1
        else
          let elo = ev[je]
          let moved[2] = 1
        end
        if fa2[jl] eq 1
          let lhi = ev[jl]
          let moved[5] = 1
        else
          let llo = ev[jl]
          let moved[4] = 1
        end
        let k = k + 1
        let ph = 3
        if k eq nwin
          let ph = 4
        end
      end
    end
    * ---- bracket ends never moved: each must read its own side
    if rp eq 4
      let i = 0
      while i lt nc
        let e = ends[i]
        if e eq 0
          if fa0[i] eq 1
            let errors = errors + 1
            echo "main bracket, mode_hi $&mv: low end reads late"
          end
        end
        if e eq 1
          if fa0[i] eq 0
            let errors = errors + 1
            echo "main bracket, mode_hi $&mv: high end reads early"
          end
        end
        if e eq 2
          if fa1[i] eq 0
            let errors = errors + 1
            echo "early bracket, mode_hi $&mv: low end reads late"
          end
        end
        if e eq 3
          if fa1[i] eq 1
            let errors = errors + 1
            echo "early bracket, mode_hi $&mv: high end reads early"
          end
        end
        if e eq 4
          if fa2[i] eq 1
            let errors = errors + 1
            echo "late bracket, mode_hi $&mv: low end reads late"
          end
        end
        if e eq 5
          if fa2[i] eq 0
            let errors = errors + 1
            echo "late bracket, mode_hi $&mv: high end reads early"
          end
        end
        let i = i + 1
      end
      let ph = 5
    end
  end
  let merr = errors - merr
  let v1 = (tz - (elo + ehi) / 2) * 1e12
  let v2 = ((llo + lhi) / 2 - tz) * 1e12
  let v3 = tz * 1e12
  let v4 = step_e * 1e12
  let v5 = step_l * 1e12
  let v6 = (tz - guess) * 1e12
  let v7 = tstage * 1e12
  echo "mode_hi $&mv: branch steps $&v4 / $&v5 ps; main flip $&v6 ps after the guess crossing, clock stage $&v7 ps"
  if m eq 0
    echo "w_hi_early_ps = $&v1"
    echo "w_hi_late_ps = $&v2"
    echo "flip_hi_ps = $&v3"
    echo "errors_hi = $&merr"
    echo "steps_hi = $&steps"
  else
    echo "w_lo_early_ps = $&v1"
    echo "w_lo_late_ps = $&v2"
    echo "flip_lo_ps = $&v3"
    echo "errors_lo = $&merr"
    echo "steps_lo = $&steps"
  end
  let m = m + 1
end
echo "vdd_v = $&vdd_v"
echo "errors = $&errors"
quit
.endc
.end
