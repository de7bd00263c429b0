# ditmo_track in ngspice through d_cosim (Icarus)

The transistor loop calibrates and tracks through the logic inside the deck (Ditmo architecture,
"Transistor loop bench and CI time"; design review R4). This folder holds what that needs for the
tracking filter `ditmo_track` (rtl/ditmo_track.sv): the build, the exact instance lines, and a
smoke deck that shows the code moving.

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
vco_core fine-bank gates through the 150 um logic-to-bank wire (30 fF, Ditmo architecture, wire
loads) in the level above. The placed code comes in on code_init bits from DC sources,
`V_ci<k> ci<k> 0 {vdd*(floor(code/2^k) - 2*floor(code/2^(k+1)))}`, with one clk_lg cycle of `load`.

Things to know:
- d_cosim's outputs are 0 at the operating point and until the first input event reaches it: in
  the smoke run the reset value (32) appeared at the first clk_lg rising edge, 8.08 ns. Hold
  rst_ni low over at least one rising edge, and load the placed code before the VCO's start-up
  matters.
- The logic takes bb_late on the rising edge of clk_lg as the adc_bridge sees it; adc_bridge adds
  up to one time step of timing error (Kit and tool notes, ngspice), so bb_late must be settled more than one
  step before that edge.
- One Icarus instance a deck: the shim keeps one static context and libvvp one simulation (read
  from ngspice's shim source, not tried). If the loop needs more logic, compile it under one top.

## Smoke deck

`track_smoke.sp`: ideal 62.5 MHz clock (0 / 1.2 V, 50 ps edges), all decisions late, code loaded to
45, then three 256-decision windows. It prints the code in each window, fine_a / fine_b, and the
step times, then `SMOKE PASS` or `SMOKE FAIL`. It runs in a folder holding the .vvp, without -b:

```
cd build/cosim/smoke && ngspice ../../../benches/cosim/track_smoke.sp < /dev/null
```

Run on this machine (ngspice 45, Icarus 13), `make -C benches/cosim smoke`, about 4 s:
code 45, 44, 43, 42 (one step down a window, late lowers the code); fine_a / fine_b 23 / 22 at
45 and 21 / 21 at 42; steps at 4184.08, 8280.08, 12376.1 ns against window ends at 4184, 8280 and
12376 ns; `smoke_failures = 0`, `SMOKE PASS`. A copy with the code loaded to 50 printed
`SMOKE FAIL` (9 failures), as it should.
