* ditmo_track through d_cosim (Icarus): smoke test of the hook-up

.param vdd=1.2
.param tclk=16n                  ; clk_lg, 62.5 MHz
.param tedge=50p                 ; the reference benches' edges
.param ci=45                     ; split code to load: odd, so fine_a = 23 and fine_b = 22

Vdd vdd 0 {vdd}

* ---- stimulus: rising clock edges at 8 ns + k x 16 ns; inputs change on falling edges ----
Vclk   clk   0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vrst   rst_n 0 PWL(0 0 48n 0 {48n+tedge} {vdd})                      ; reset released at 48 ns
Vload  load  0 PWL(0 0 64n 0 {64n+tedge} {vdd} 80n {vdd} {80n+tedge} 0) ; taken at 72 ns
Ven    en    0 PWL(0 0 96n 0 {96n+tedge} {vdd})                      ; first decision at 104 ns
Vlate  late  0 {vdd}                                                 ; every decision late
* code_init bits, MSB first: bit k = floor(ci / 2^k) mod 2
Vci6 ci6 0 {vdd*(floor(ci/64) - 2*floor(ci/128))}
Vci5 ci5 0 {vdd*(floor(ci/32) - 2*floor(ci/64))}
Vci4 ci4 0 {vdd*(floor(ci/16) - 2*floor(ci/32))}
Vci3 ci3 0 {vdd*(floor(ci/8)  - 2*floor(ci/16))}
Vci2 ci2 0 {vdd*(floor(ci/4)  - 2*floor(ci/8))}
Vci1 ci1 0 {vdd*(floor(ci/2)  - 2*floor(ci/4))}
Vci0 ci0 0 {vdd*(floor(ci/1)  - 2*floor(ci/2))}

* ---- analog to digital: threshold at vdd/2, 10 ps delays (not the 1 ns defaults) ----
.model adc_lg adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ain [clk rst_n en late load ci6 ci5 ci4 ci3 ci2 ci1 ci0]
+   [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] adc_lg

* ---- the logic: inputs and outputs in the module's port order, buses MSB first ----
.model ditmo_track_cosim d_cosim simulation="ivlng" sim_args=["ditmo_track.vvp"] delay=10p
Atrack [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+      [d_fa5 d_fa4 d_fa3 d_fa2 d_fa1 d_fa0 d_fb5 d_fb4 d_fb3 d_fb2 d_fb1 d_fb0
+       d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ditmo_track_cosim

* ---- digital to analog: 0 / vdd, 50 ps edges ----
.model dac_lg dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                        t_rise=50p t_fall=50p)
Aout [d_fa5 d_fa4 d_fa3 d_fa2 d_fa1 d_fa0 d_fb5 d_fb4 d_fb3 d_fb2 d_fb1 d_fb0
+     d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [fa5 fa4 fa3 fa2 fa1 fa0 fb5 fb4 fb3 fb2 fb1 fb0 c6 c5 c4 c3 c2 c1 c0] dac_lg

* the bench reads the buses as numbers
Bcode code_v 0 V = (64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
Bfa   fa_v   0 V = (32*v(fa5) + 16*v(fa4) + 8*v(fa3) + 4*v(fa2) + 2*v(fa1) + v(fa0)) / {vdd}
Bfb   fb_v   0 V = (32*v(fb5) + 16*v(fb4) + 8*v(fb3) + 4*v(fb2) + 2*v(fb1) + v(fb0)) / {vdd}

* windows end on the rising edges at 104 ns + (256 (k + 1) - 1) x 16 ns = 4184, 8280, 12376 ns
.tran 0.2n 13u 0 0.2n

.control
set num_threads=1
set noaskquit
save code_v fa_v fb_v
run
* a failed measure keeps the value set before it: -1 reads as a failure below
let code_w0 = -1
let code_w1 = -1
let code_w2 = -1
let code_w3 = -1
let fa_w0 = -1
let fb_w0 = -1
let fa_w3 = -1
let fb_w3 = -1
let t_step1 = -1
let t_step2 = -1
let t_step3 = -1
meas tran code_w0 find v(code_v) at=2136n
meas tran code_w1 find v(code_v) at=6232n
meas tran code_w2 find v(code_v) at=10328n
meas tran code_w3 find v(code_v) at=12900n
meas tran fa_w0 find v(fa_v) at=2136n
meas tran fb_w0 find v(fb_v) at=2136n
meas tran fa_w3 find v(fa_v) at=12900n
meas tran fb_w3 find v(fb_v) at=12900n
meas tran t_step1 when v(code_v)=44.5 fall=1
meas tran t_step2 when v(code_v)=43.5 fall=1
meas tran t_step3 when v(code_v)=42.5 fall=1
let t_step1_ns = t_step1 * 1e9
let t_step2_ns = t_step2 * 1e9
let t_step3_ns = t_step3 * 1e9
echo "code_w0 = $&code_w0"
echo "code_w1 = $&code_w1"
echo "code_w2 = $&code_w2"
echo "code_w3 = $&code_w3"
echo "fine_a_w0 = $&fa_w0"
echo "fine_b_w0 = $&fb_w0"
echo "fine_a_w3 = $&fa_w3"
echo "fine_b_w3 = $&fb_w3"
echo "t_step1_ns = $&t_step1_ns"
echo "t_step2_ns = $&t_step2_ns"
echo "t_step3_ns = $&t_step3_ns"
* expected: 45 44 43 42; fine 23/22 then 21/21; steps within 1 ns of the window ends
let fails = 0
if abs(code_w0 - 45) > 0.05
  let fails = fails + 1
end
if abs(code_w1 - 44) > 0.05
  let fails = fails + 1
end
if abs(code_w2 - 43) > 0.05
  let fails = fails + 1
end
if abs(code_w3 - 42) > 0.05
  let fails = fails + 1
end
if abs(fa_w0 - 23) + abs(fb_w0 - 22) > 0.05
  let fails = fails + 1
end
if abs(fa_w3 - 21) + abs(fb_w3 - 21) > 0.05
  let fails = fails + 1
end
if abs(t_step1_ns - 4184) > 1
  let fails = fails + 1
end
if abs(t_step2_ns - 8280) > 1
  let fails = fails + 1
end
if abs(t_step3_ns - 12376) > 1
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
