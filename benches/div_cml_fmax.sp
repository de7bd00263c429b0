* bench: div2_cml toggle range -- input frequency swept, at 0.4 and 0.3 V peak differential
* Tank 1 stand-in: differential sine around 0.65 V through 50 ohm a side. icml from bias_beta on
* its own supply. out load: 8 fF and a div_tspc_812 clock input (its own supply, sel12 high).
* No initial condition: the divider starts by itself (2.0 ns at the latest at tt, ss and ff,
* div_cml_tran); counting begins 3 ns in.
* A frequency passes when out rises exactly 24 times in 48 input periods after 16 periods
* (counted on the waveform: a failing frequency breaks no measure). fmin/fmax_ghz: the ends of
* the contiguous passing range on the grid around 6.0 GHz (4.0 GHz must pass too).
.include header.spice
.include cells.spice
.csparam vddc={vdd}
Vdut vdd_dut 0 {vdd}
Vlog vdd_log 0 {vdd}
Vb vdd_b 0 {vdd}
XB vdd_b vbn vbp icml vdd_b 0 bias_beta
Cwc icml 0 40f
Vinp sp 0 SIN(0.65 0.2 6.0e9)
Vinn sn 0 SIN(0.65 -0.2 6.0e9)
Rsp sp inp 50
Rsn sn inn 50
Xd inp inn icml out vdd_dut 0 div2_cml
Cw out 0 8f
X812 out vdd_log dclk vdd_log 0 div_tspc_812
Cl dclk 0 30f
.control
save out
let vh = vddc/2
let a = 0
while a < 2
  if a = 0
    let amp = 0.2
  else
    let amp = 0.15
  end
  let fmax = 0
  let fmin = 0
  let pass4 = 0
  let pass6 = 0
  let run_ok = 1
  * upward from 6.0 GHz, then downward from 5.0 GHz
  foreach fg 6.0 6.5 7.0 7.5 8.0 8.5 9.0 9.5 10.0 5.0 4.5 4.0 3.5 3.0 2.5 2.0
    if $fg = 5.0
      let run_ok = 1
    end
    if run_ok = 1
      let f = $fg*1e9
      let tin = 1/f
      let tstep = tin/60
      let tstop = 3n + 64*tin
      let am = -amp
      alter @vinp[sin] = [ 0.65 $&amp $&f ]
      alter @vinn[sin] = [ 0.65 $&am $&f ]
      tran $&tstep $&tstop
      set tp = $curplot
      let tw = time ge (3n + 16*tin)
      let hi = v(out) gt vh
      let n = length(hi)
      let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
      let inw = tw[1,n-1]
      let nrise = mean(up * inw)*(n-1)
      let passed = abs(nrise - 24) lt 0.5
      set ps = $&passed
      setplot const
      if $ps = 1
        if $fg ge 6.0
          let fmax = $fg
        else
          let fmin = $fg
        end
        if $fg = 6.0
          let pass6 = 1
        end
        if $fg = 4.0
          let pass4 = 1
        end
      else
        let run_ok = 0
        if $fg = 6.0
          let fmin = 6.0
        end
      end
      destroy $tp
    end
  end
  if a = 0
    echo "a0p4_fmax_ghz = $&fmax"
    echo "a0p4_fmin_ghz = $&fmin"
    echo "a0p4_pass_6ghz = $&pass6"
    echo "a0p4_pass_4ghz = $&pass4"
  else
    echo "a0p3_fmax_ghz = $&fmax"
    echo "a0p3_fmin_ghz = $&fmin"
    echo "a0p3_pass_6ghz = $&pass6"
    echo "a0p3_pass_4ghz = $&pass4"
  end
  let a = a + 1
end
quit
.endc
.end
