* ditmo_ampcal, short build, through d_cosim (Icarus): smoke test of the hook-up

.param vdd=1.2
.param tclk=4n                   ; the decks' clock for the short build, 250 MHz
.param tedge=50p                 ; the reference benches' edges
.param thresh=9.5                ; largest passing code + 0.5

Vdd vdd 0 {vdd}

* ---- stimulus: rising clock edges at 2 ns + k x 4 ns; inputs change on falling edges ----
Vclk   clk   0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_n 0 PWL(0 0 8n 0 {8n+tedge} {vdd})            ; reset released at 8 ns
Vstart start 0 PWL(0 0 14n 0 {14n+tedge} {vdd})          ; a level, rising with the 14 ns edge
Vbo1   bo1   0 {vdd}                                     ; back-off 2
Vbo0   bo0   0 0
Vrerun rerun 0 0                                         ; hold_rerun_i clear
Vclr   clr   0 0                                         ; sat_flag_clr_i clear

* ---- stand-in for the saturation detector: sat_ok = (tail code <= 9), 1 ns RC ----
Bcode code_v 0 V = (8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {vdd}
Bsat  sat_raw 0 V = v(code_v) < {thresh} ? {vdd} : 0
Rsat  sat_raw sat_ok 1k
Csat  sat_ok 0 1p

* ---- analog to digital: threshold at vdd/2, 10 ps delays (not the 1 ns defaults) ----
.model adc_lg adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ain [clk rst_n start sat_ok bo1 bo0 rerun clr]
+   [d_clk d_rst_n d_start d_sat_ok d_bo1 d_bo0 d_rerun d_clr] adc_lg

* ---- the logic: inputs and outputs in the module's port order, buses MSB first ----
.model ditmo_ampcal_cosim d_cosim simulation="ivlng" sim_args=["ditmo_ampcal.vvp"] delay=10p
Aampcal [d_clk d_rst_n d_start d_sat_ok d_bo1 d_bo0 d_rerun d_clr]
+       [d_t3 d_t2 d_t1 d_t0 d_vco_en d_done d_fail d_sat_flag] ditmo_ampcal_cosim

* ---- digital to analog: 0 / vdd, 50 ps edges ----
.model dac_lg dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                        t_rise=50p t_fall=50p)
Aout [d_t3 d_t2 d_t1 d_t0 d_vco_en d_done d_fail d_sat_flag]
+    [t3 t2 t1 t0 vco_en done fail sat_flag] dac_lg

* start_i rises with a clock edge, as in a deck whose start comes from a source: the register
* takes it at the 14 or the 18 ns edge. Taken at 14 ns: vco_en at 22 ns, trials at 62, 82, 102
* and 122 ns, final code at 142 ns, done at 162 ns (each plus the bridges' 10 ps); at 18 ns, all
* 4 ns later. The sample times below fall inside the same step either way.
.tran 10p 200n 0 20p

.control
set num_threads=1
set noaskquit
save code_v vco_en done fail sat_flag sat_ok
run
* a failed measure keeps the value set before it: -1 reads as a failure below
let vco_en_16 = -1
let vco_en_30 = -1
let code_50 = -1
let code_70 = -1
let code_90 = -1
let code_110 = -1
let code_130 = -1
let code_150 = -1
let code_195 = -1
let done_150 = -1
let done_195 = -1
let fail_195 = -1
let flag_195 = -1
let t_vco_en = -1
let t_done = -1
meas tran vco_en_16 find v(vco_en) at=16n
meas tran vco_en_30 find v(vco_en) at=30n
meas tran code_50 find v(code_v) at=50n
meas tran code_70 find v(code_v) at=70n
meas tran code_90 find v(code_v) at=90n
meas tran code_110 find v(code_v) at=110n
meas tran code_130 find v(code_v) at=130n
meas tran code_150 find v(code_v) at=150n
meas tran code_195 find v(code_v) at=195n
meas tran done_150 find v(done) at=150n
meas tran done_195 find v(done) at=195n
meas tran fail_195 find v(fail) at=195n
meas tran flag_195 find v(sat_flag) at=195n
meas tran t_vco_en when v(vco_en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let t_vco_en_ns = t_vco_en * 1e9
let t_done_ns = t_done * 1e9
let t_run_ns = t_done_ns - t_vco_en_ns
echo "code_start = $&code_50"
echo "code_trial1 = $&code_70"
echo "code_trial2 = $&code_90"
echo "code_trial3 = $&code_110"
echo "code_trial4 = $&code_130"
echo "code_final = $&code_150"
echo "code_held = $&code_195"
echo "t_vco_en_ns = $&t_vco_en_ns"
echo "t_done_ns = $&t_done_ns"
echo "t_run_ns = $&t_run_ns"
echo "done = $&done_195"
echo "fail = $&fail_195"
echo "sat_flag = $&flag_195"
* expected: VCO off then on; 15, 8, 12, 10, 9, then 7 held; done 140 ns after vco_en; no fail, no flag
let fails = 0
if vco_en_16 > 0.1
  let fails = fails + 1
end
if vco_en_30 < 1.1
  let fails = fails + 1
end
if abs(code_50 - 15) > 0.05
  let fails = fails + 1
end
if abs(code_70 - 8) > 0.05
  let fails = fails + 1
end
if abs(code_90 - 12) > 0.05
  let fails = fails + 1
end
if abs(code_110 - 10) > 0.05
  let fails = fails + 1
end
if abs(code_130 - 9) > 0.05
  let fails = fails + 1
end
if abs(code_150 - 7) > 0.05
  let fails = fails + 1
end
if abs(code_195 - 7) > 0.05
  let fails = fails + 1
end
if done_150 > 0.1
  let fails = fails + 1
end
if done_195 < 1.1
  let fails = fails + 1
end
if fail_195 > 0.1
  let fails = fails + 1
end
if flag_195 > 0.1
  let fails = fails + 1
end
if abs(t_vco_en_ns - 22) > 0.2
  if abs(t_vco_en_ns - 26) > 0.2
    let fails = fails + 1
  end
end
if abs(t_run_ns - 140) > 0.2
  let fails = fails + 1
end
echo "smoke_failures = $&fails"
if fails = 0
  echo "SMOKE PASS"
else
  echo "SMOKE FAIL"
end
quit
.endc
.end
