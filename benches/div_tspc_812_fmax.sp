* bench: div_tspc_812 toggle range -- /12 (sel12 high) with an ideal ck swept upwards from 2.0 GHz
* ck: ideal rail-to-rail square (0 to vdd, 25 ps edges). out load 30 fF. Known Johnson start (.ic).
* A frequency passes when out rises exactly 4 times in 48 ck periods (counted on the waveform,
* so a frequency that fails does not break a measure); the sweep stops at the first failure,
* so fmax_ghz is the top of the contiguous range on this grid.
.include header.spice
.include cells.spice
Vdut vdd_dut 0 {vdd}
Vsel sel12 0 {vdd}
Vck  ck0 0 PULSE(0 {vdd} 0.2n 25p 25p 225p 500p)
Rck  ck0 ck 50
Xd ck sel12 out vdd_dut 0 div_tspc_812
Cout out 0 30f
.csparam vddc={vdd}
.ic v(xd.y0)={vdd} v(xd.s)={vdd} v(xd.y2)=0 v(xd.p)={vdd}
.control
save out vdd_dut
let fmax = 0
let ok = 1
let vv = vddc
foreach fg 2.0 3.0 3.6 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0
  if ok = 1
    let tck = 1e-9/$fg
    let pw = tck/2 - 25e-12
    let tstep = tck/100
    let tstop = 0.2e-9 + 53*tck
    alter @vck[pulse] = [ 0 $&vv 0.2n 25p 25p $&pw $&tck ]
    tran $&tstep $&tstop
    set tp = $curplot
    let vh = vv/2
    * rising crossings of out in 48 ck periods from 4 ck periods on: 4 for a clean /12
    let tw = time ge 4*tck
    let tw2 = time le 52*tck
    let hi = v(out) gt vh
    let n = length(hi)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let inw = tw[1,n-1] * tw2[1,n-1]
    let nrise = mean(up * inw)*(n-1)
    if nrise > 3.5
      if nrise < 4.5
        setplot const
        let fmax = $fg
      else
        setplot const
        let ok = 0
      end
    else
      setplot const
      let ok = 0
    end
    destroy $tp
  end
end
echo "fmax_ghz = $&fmax"
quit
.endc
.end
