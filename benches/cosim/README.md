# ditmo_track in ngspice through d_cosim (Icarus)

The transistor loop calibrates and tracks through the logic inside the deck. This folder holds
what that needs for the tracking filter `ditmo_track` (rtl/ditmo_track.sv): the build, the exact
instance lines, and a smoke deck that shows the code moving.

## Build

From the repository root:

```
make -C benches/cosim            # builds build/cosim/ditmo_track.vvp
make -C benches/cosim smoke      # and runs track_smoke.sp in build/cosim/smoke
```

The one build step, which the Makefile runs:

```
mkdir -p build/cosim
iverilog -g2012 -f benches/cosim/timescale.f -s ditmo_track -o build/cosim/ditmo_track.vvp rtl/ditmo_track.sv
```

- `timescale.f` holds `+timescale+1ps/1ps`. The RTL carries no `timescale` (a timescale in one
  file and not in the others is an error in Verilator); Icarus needs one for d_cosim, whose shim
  counts time in the simulation precision. Nothing in the module has a delay, so 1 ps only sets
  how finely d_cosim and Icarus exchange event times.
- Nothing else is built. `ivlng.so`, `ivlng.vpi` and `libvvp.so` come with ngspice in
  /usr/local/lib/ngspice; d_cosim loads libvvp and runs the .vvp file in ngspice's own process.
  The `vvp` executable is not used; `vvp -n build/cosim/ditmo_track.vvp` only checks that the file
  loads (it exits at once, rc 0).
- Parameters (WINDOW, THRESH, CODE_RST, LATE_LOWERS) cannot be passed through d_cosim. To run with
  others, compile them in: add `-Pditmo_track.THRESH=32` (etc.) to the iverilog line.

## How the loop deck instantiates it

The .vvp file is read from the folder ngspice runs in: copy `build/cosim/ditmo_track.vvp` into the
run folder (as `header.spice` and `cells.spice` are written there), then:

```
.model ditmo_track_cosim d_cosim simulation="ivlng" sim_args=["ditmo_track.vvp"] delay=10p
Atrack [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+      [d_fa5 d_fa4 d_fa3 d_fa2 d_fa1 d_fa0 d_fb5 d_fb4 d_fb3 d_fb2 d_fb1 d_fb0
+       d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ditmo_track_cosim
```

The shim takes the module's inputs, then its outputs, each in declaration order, each bus most
significant bit first; the port names in the deck are free, the order is not:

| vector | position | module port | meaning |
|---|---|---|---|
| in | 0 | clk_i | clk_lg, 62.5 MHz (q1 of the divide-by-4 on ref_clk) |
| in | 1 | rst_ni | asynchronous reset, active low |
| in | 2 | en_i | tracking on (calibration step 5); low freezes the code, clears the window |
| in | 3 | bb_late_i | the bbpd's retimed `bb_late`; 1 = divided edge late |
| in | 4 | load_i | loads code_init_i on a rising clk_i |
| in | 5 .. 11 | code_init_i[6:0] | split code to load, 0 .. 126 (127 loads as 126) |
| out | 0 .. 5 | fine_a_o[5:0] | ceil(S/2), to vco_core fine_a5 .. fine_a0 |
| out | 6 .. 11 | fine_b_o[5:0] | floor(S/2), to vco_core fine_b5 .. fine_b0 |
| out | 12 .. 18 | code_o[6:0] | S, for the bench to print |

Bridges (XSPICE bridges default to 1 ns delays and edges: set them, Kit and tool notes, ngspice):

```
.model adc_lg adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ain  [clk_lg rst_n en bb_late load ci6 ci5 ci4 ci3 ci2 ci1 ci0]
+    [d_clk d_rst_n d_en d_late d_load d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] adc_lg
.model dac_lg dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                        t_rise=50p t_fall=50p)
Aout [d_fa5 ... d_fa0 d_fb5 ... d_fb0 d_c6 ... d_c0]
+    [fine_a5 ... fine_a0 fine_b5 ... fine_b0 c6 ... c0] dac_lg
```

(`...` stands for the bits in between, written out in the deck.) `vdd` is the corner's `.param vdd`
from header.spice, so thresholds and levels follow the supply. The dac_bridge outputs drive the
vco_core fine-bank gates through the 150 um logic-to-bank wire (30 fF) in the level above. The placed code comes in on code_init bits from DC sources,
`V_ci<k> ci<k> 0 {vdd*(floor(code/2^k) - 2*floor(code/2^(k+1)))}`, with one clk_lg cycle of `load`.

Things to know:
- d_cosim's outputs are 0 at the operating point and until the first input event reaches it: in
  the smoke run the reset value (32) appeared at the first clk_lg rising edge, 8.08 ns. Hold
  rst_ni low over at least one rising edge, and load the placed code before the VCO's start-up
  matters.
- The logic takes bb_late on the rising edge of clk_lg as the adc_bridge sees it; adc_bridge adds
  up to one time step of timing error (Kit and tool notes, ngspice), so bb_late must be settled
  more than one step before that edge.
- One Icarus instance a deck: the shim keeps one static context and libvvp one simulation (read
  from ngspice's shim source, not tried). If the loop needs more logic, compile it under one top.

## Smoke deck

`track_smoke.sp`: ideal 62.5 MHz clock (0 / 1.2 V, 50 ps edges), all decisions late, code loaded to
45, then three 256-decision windows. It prints the code in each window, fine_a / fine_b, and the
step times, then `SMOKE PASS` or `SMOKE FAIL`. It runs in a folder holding the .vvp, without -b:

```
cd build/cosim/smoke && ngspice ../../../benches/cosim/track_smoke.sp < /dev/null
```

Run on this machine (ngspice 45, Icarus 13), `make -C benches/cosim smoke`, 2026-12-21, about 4 s:
code 45, 44, 43, 42 (one step down a window, late lowers the code); fine_a / fine_b 23 / 22 at
45 and 21 / 21 at 42; steps at 4184.08, 8280.08, 12376.1 ns against window ends at 4184, 8280 and
12376 ns; `smoke_failures = 0`, `SMOKE PASS`. A copy with the code loaded to 50 printed
`SMOKE FAIL` (9 failures), as it should (an earlier run, not repeated on 2026-12-21).

# ditmo_ampcal in ngspice through d_cosim (Icarus)

The tank deck places the tail code by the amplitude calibration on sat_ok, through the same
logic that calibrates the product: `ditmo_ampcal` (rtl/ditmo_ampcal.sv), built with short timing
parameters.

## Build

```
make -C benches/cosim                 # builds build/cosim/ditmo_ampcal.vvp (and ditmo_track.vvp)
make -C benches/cosim smoke-ampcal    # and runs ampcal_smoke.sp in build/cosim/smoke_ampcal
```

The build step, which the Makefile runs:

```
mkdir -p build/cosim
iverilog -g2012 -f benches/cosim/timescale.f -Pditmo_ampcal.OFF_WAIT=1 -Pditmo_ampcal.START_WAIT=10 -Pditmo_ampcal.STEP_WAIT=3 -Pditmo_ampcal.SAT_LOW_CYCLES=4 -s ditmo_ampcal -o build/cosim/ditmo_ampcal.vvp rtl/ditmo_ampcal.sv
```

The `-P` values live in `ampcal_short.mk`, which both this Makefile and tb/Makefile read, so
`make -C tb` runs the logic's tests on the same build (bench `ampcal_short`). They are meant for a
250 MHz clock in the deck (4 ns a cycle):

| parameter | short | time at 250 MHz | default (62.5 MHz) |
|---|---|---|---|
| OFF_WAIT | 1 | 4 ns with vco_en low | 2 (32 ns) |
| START_WAIT | 10 | 40 ns at code 15 | 32 (512 ns) |
| STEP_WAIT | 3 | 12 ns from a code change to the sat_ok sample; a step is STEP_WAIT + 2 cycles, 20 ns | 7 (112 ns; steps of 144 ns) |
| SAT_LOW_CYCLES | 4 | 16 ns of low sat_ok in hold sets the flag | 16 (256 ns) |
| TAIL_W, BACKOFF_W | 4, 2 | | 4, 2 |

start_i is registered first; from the first rising edge that sees it high, vco_en rises 8 ns
later, the trial codes go out at 48, 68, 88 and 108 ns, the final code at 128 ns and done_o at
148 ns. When no trial passes, code 0 goes out at 128 ns; done_o follows at 168 ns if it passes,
and done_o with fail_o at 148 ns if it fails. The same build on a 62.5 MHz clock takes four times as
long. In the deck the detector must give its answer within STEP_WAIT cycles of a code change
(12 ns here); one that answers later is read as the previous code's answer.

## How the tank deck instantiates it

Copy `build/cosim/ditmo_ampcal.vvp` into the run folder, then:

```
.model adc_lg adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Aacin  [clk_lg rst_n cal_start sat_ok bo1 bo0 hold_rerun sat_flag_clr]
+      [d_clk d_rst_n d_start d_sat_ok d_bo1 d_bo0 d_rerun d_clr] adc_lg
.model ditmo_ampcal_cosim d_cosim simulation="ivlng" sim_args=["ditmo_ampcal.vvp"] delay=10p
Aampcal [d_clk d_rst_n d_start d_sat_ok d_bo1 d_bo0 d_rerun d_clr]
+       [d_t3 d_t2 d_t1 d_t0 d_vco_en d_done d_fail d_sat_flag] ditmo_ampcal_cosim
.model dac_lg dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                        t_rise=50p t_fall=50p)
Aacout [d_t3 d_t2 d_t1 d_t0 d_vco_en d_done d_fail d_sat_flag]
+      [tail3 tail2 tail1 tail0 vco_en cal_done cal_fail sat_flag] dac_lg
```

If the deck already holds `adc_lg` and `dac_lg` (the ditmo_track lines above), the two `.model`
lines of the bridges appear once. Register bits come from DC sources: back-off 2 is
`Vbo1 bo1 0 {vdd}` and `Vbo0 bo0 0 0`; `hold_rerun` and `sat_flag_clr` at 0; `cal_start` a step
to vdd on a falling edge of clk_lg after reset (a level: one calibration a rising edge).

The shim's vectors, each in the module's declaration order, buses most significant bit first:

| vector | position | module port | meaning |
|---|---|---|---|
| in | 0 | clk_i | the deck's clock, 250 MHz for the short build |
| in | 1 | rst_ni | asynchronous reset, active low |
| in | 2 | start_i | a rising edge (synchronous to clk_i) starts or restarts a calibration |
| in | 3 | sat_ok_i | vco_core's sat_ok; asynchronous, two flops inside |
| in | 4, 5 | backoff_i[1:0] | codes to step down from the largest passing one (register, 2) |
| in | 6 | hold_rerun_i | 1: a flagged fall of sat_ok in hold reruns the calibration |
| in | 7 | sat_flag_clr_i | clears sat_flag_o |
| out | 0 .. 3 | tail_o[3:0] | tail code, to vco_core tail3 .. tail0 |
| out | 4 | vco_en_o | to vco_core en |
| out | 5 | done_o | calibration over, code held |
| out | 6 | fail_o | no code passed, code 0 included |
| out | 7 | sat_flag_o | sat_ok low for SAT_LOW_CYCLES cycles in hold (sticky) |

Things to know:
- Hold rst_ni low over at least one rising edge of the clock. d_cosim hands the inputs' first
  values to Icarus without an event, so a reset that is low from time 0 gives no falling edge:
  the flops take it only at a rising clock edge. Released before the first edge, the reset never
  acts and the flops start unknown.
- At reset the logic holds vco_en low and the tail at 15. d_cosim's outputs read 0 until the first
  input event (see above), so vco_en and the tail are 0 at the operating point.
- start_i may rise with a clock edge (a source in the deck): it is registered before any logic
  reads it, so it is taken at that edge or the next, whole. The smoke deck does this.
- tail and vco_en drive vco_core through the 150 um logic-to-bank wire (30 fF) in the level
  above.
- One Icarus instance a deck (see above): a deck that needs ditmo_track too needs both under one
  top.

## Smoke deck

`ampcal_smoke.sp`: ideal 250 MHz clock (0 / 1.2 V, 50 ps edges), reset until 8 ns, start_i a level
rising with the clock edge at 14 ns, back-off 2, and in place of the VCO a B-source and a 1 ns RC that make
sat_ok = (tail <= 9). No transistor is in it: it tests the hook-up, not a block. It prints the code
at 50 ns (start) and in each step, the final and held code, the times of vco_en and done, done,
fail and the flag, then `SMOKE PASS` or `SMOKE FAIL`. It runs in a folder holding the .vvp:

```
cd build/cosim/smoke_ampcal && ngspice ../../../benches/cosim/ampcal_smoke.sp < /dev/null
```

Run on this machine (ngspice 45, Icarus 13), `make -C benches/cosim smoke-ampcal`, 2026-12-21,
under 1 s:
code 15, then trials 8, 12, 10, 9, final and held code 7; vco_en rose at 22.075 ns and done at
162.075 ns (start_i seen at the 14 ns edge: 8 and 148 ns later, plus the bridges); done 1.2 V,
fail 0, sat_flag 0; `smoke_failures = 0`, `SMOKE PASS`. A copy with sat_ok = (tail <= 10)
printed trials 8, 12, 10, 11, code 8 and `SMOKE FAIL` (3 failures), as it should (an earlier
run, not repeated on 2026-12-21).

# ditmo_ctrl with short tracking timing

The transistor loop's tracking run (a skip request every second clk_lg cycle, a fine-code window
of two skip pairs) loads the whole of ditmo_ctrl with the parameters of `ctrl_short.mk` compiled
in:

```
make -C benches/cosim ctrl-short     # builds build/cosim/ditmo_ctrl_short.vvp
```

Its ports are in doc/ports.md (ditmo_ctrl), inputs then outputs in declaration order for the
d_cosim vectors, as for the blocks above; `skip_o` goes to ref_buf_inj's `skip`, `inj_en_o` to
its `inj_en`. The build compiles (Icarus 13, 2026-12-22); no deck runs it yet, and no smoke deck
is written for it.
