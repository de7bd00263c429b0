# Ditmo

Ditmo is an injection-locked clock multiplier for the transmit side of a serial-link PHY on IHP
SG13G2 (sg13_lv devices, 1.2 V +-5 %, -40 to 125 C). From a 250 MHz reference it makes the 6.0 GHz
half-rate clock of a 12 Gb/s lane (x24) or 4.0 GHz for 8 Gb/s (x16). The oscillator is a class-C
mode-switching LC VCO: two single-ended complementary cores on transformer-coupled 1.2 nH tanks,
their swing set by a digital tail code that an amplitude calibration finds on the cores' own
saturation detector and then holds. On every reference edge a weak differential charge pulse (an
NMOS sink and a PMOS source on each tank, about 0.1 rad of spread) pulls the VCO into lock; a bang-bang detector with a segmented
DTC and a SystemVerilog tracking filter keep its free-running frequency on the rate. Everything
analog is hand-written SPICE at transistor level on the kit; the logic is synthesisable
SystemVerilog (ditmo_ctrl: amplitude calibration, coarse search, acquire, DTC search, tracking on
skipped pulses, loss of lock, self-test, registers); an edge-by-edge Python model, fitted at the
corner to the block benches, drives the logic through cocotb and carries the figures that need long
runs.

```
ref_in 250M ─► ref_buf_inj ─ pulse (rppd-MIM width; inj_en, skip latched while ref is low) ─► NMOS sink + PMOS source on each tank node
                 │ ref_clk                    ┌──────────────────────────────────┐
                 │                            │ vco_core: 2 class-C SEC cores,    │─ tank1 ─► div2_cml ─► div_tspc_812 ─► div_clk 250M
                 ├─► div_tspc_4 ─► clk_lg     │ gate RC to the tank, tail[3:0],   │
                 │     62.5M                  │ sat detector ─► sat_ok, NMOS mode │─ tank2 ─► outbuf_cml ─► ser_in 6.0/4.0 GHz
                 ▼                            │ switches behind MIM, Cc, banks    │
   bbpd: DTC 5+6 bit ─► early/main/late       │ + coil_pair (1.2 nH, k 0.35, Q 11)│
   samplers of div_clk ─► retime on the       └──────────────────────────────────┘
   falling edge of ref_clk                       div_clk ─► div_tspc_4 ─► dq1 dq0
                 │ bb_late win_early win_late
   ditmo_ctrl (clk_lg): sequencer, ampcal (tail on sat_ok), Gray counter, coarse search, acquire,
     DTC search, skip tracking, loss of lock, self-test, registers
     ─► coarse fine_a fine_b tail mode_hi inj_en skip dtc_c dtc_f vco_en bias_en
bias_beta (|Vthp|/R unit, start-up) ─► vbn vbp (VCO tail unit), icml (replica bias: div2, outbuf tails)
```

## Results

Status: CI runs `make test`, and `make test` runs `signoff run signoff/ditmo.toml` whole: every
bench at every corner its rows bind, the faults, the measurements' and model's tests, the logic's
tests and the behavioural loop (CI 7698bd6: SIGNOFF OPEN, exit 0; every failing item is on signoff/pending). Every block is in transistors; the logic is complete
in SystemVerilog with its closed-loop cocotb bench (76 cases, 2 listed misses); the edge-by-edge
model runs with the logic at the slow corner. Not signed off: signoff/pending lists what is not met,
with its reason. The VCO core's layout and the logic's flow are still to come.

Each figure names its level and its run. All are schematic level (no layout yet) or model level.
"CI 7698bd6" is `.ci/run` on a clean clone of 7698bd6 with an empty HOME, 2026-12-23 from 22:25
UTC, on an 8-core machine where a vco job at ff printed 16.5 and 17.0 CPU-minutes (-40 and 125 C). The lock rows come from the
specification's two runs at each corner (doc/loop_bench.md): the settling run on the edge model
fitted to the loop bench's own runs, and ten reference cycles of the whole transistor deck started
in lock; at tt the 6.0 GHz row is a whole-deck settle.

| figure | value | limit | level | run |
|---|---|---|---|---|
| 6.0 GHz lock error, tt (whole-deck settle, 8 + 20 cycles from the two runs' fitted start, last 20 read) | -2.30 ppm | <= 10 | schematic | run hi_settle, loop bench in CI 7698bd6 |
| 6.0 GHz lock error, ss / ff (edge model's settle on the bench's own fit: pull-in, the logic's DTC search, tracking on skipped pulses; last 20 cycles) | -0.58 / +4.76 ppm | <= 10 | model on transistor fit | loop bench in CI 7698bd6 |
| 4.0 GHz lock error, tt / ss / ff (as above) | +0.99 / +1.17 / -0.57 ppm | <= 10 | model on transistor fit | loop bench in CI 7698bd6 |
| cycles failing the count (a divided edge a reference edge, 24 or 16 tank edges between, both windows in), worse mode, tt / ss / ff | 0 / 0 / 0 | 0 | schematic | runs MODE_trim, MODE_plus, MODE_minus, loop bench in CI 7698bd6 |
| modes whose correction has the wrong sign (the +-4 ps runs' difference shrinks; decisions late at +e, early at -e), tt / ss / ff | 0 / 0 / 0 | 0 | schematic | runs MODE_plus and MODE_minus, loop bench in CI 7698bd6 |
| 6.0 GHz deterministic jitter, ss (output-path deck, 200 steps a cycle, 20 + 10 cycles from the lock phase, one pulse skipped in the window; against the settled clock) | 0.684 ps against the settled clock (1.050 ps raw; the settle's drift -10.37 ppm over the window, fitted on its 21 skip-free cycles and removed; window lock error -13.3 ppm raw, residual df +0.17 MHz) | <= 1.2 | schematic | run hi_jitter, loop bench in CI 7698bd6 |
| phase step, ss: edge model against transistors (tank-deck twins, 29 cycles after a 20 ps step) | 7.0 % of the step at most (transistor recovered 76.6 %) | <= 20 % | schematic and model | runs hi_step and hi_step_plain, loop bench in CI 7698bd6 |
| output swing (worse mode), tt / ss / ff | 1078 / 664 / 1271 mVppd | >= 500 | schematic | the +-4 ps runs, loop bench in CI 7698bd6 |
| output duty error (worse mode), tt / ss / ff | 0.86 / 0.64 / 0.75 % | <= 2 | schematic | the same runs |
| power of the transistor blocks, 6.0 GHz, tt (ss 8.5, ff 13.2) | 11.1 mW | <= 24 | schematic | the same runs |
| reference spur after tracking, ss, 6.0 / 4.0 GHz | -49.3 / -56.1 dBc | <= -40 | model | model bench in CI 7698bd6 |
| random jitter, 10 kHz to 100 MHz, ss (an estimate; the tracking's steps at 1 K per ms are 0.275 ps of it) | 0.323 ps | <= 1.5 | model | model bench in CI 7698bd6 |
| lock from cold start, ss, 6.0 / 4.0 GHz | 37.52 / 37.54 us | <= 40 | model with logic | model bench in CI 7698bd6 |
| monitor reading of the free-running frequency, ss | 0.0010 % | <= 0.25 | model with logic | model bench in CI 7698bd6 |
| loss-of-lock flag after a step to twice the lock-range edge, ss, 6.0 / 4.0 GHz | 64 / 80 reference cycles | <= 256 | model with logic | model bench in CI 7698bd6 |
| reference spur after tracking, tt, 6.0 / 4.0 GHz (stretch rows; the model bench declines tt and ff) | -49.7 / -53.8 dBc | <= -45 (stretch) | model | `benches/model_bench.py --corner tt --write-fit` on 0799789 (outside CI, before the tanks' common mode was carried) |
| logic bench | 76 cases, 2 failures, both listed misses | 0 | logic | logic bench in CI 7698bd6 |
| VCO coverage beyond 6.0 / 4.0 GHz, every corner, -40 and 125 C (45 fF a tank node for the loop's loads) | 3.10 to 5.48 % / 3.06 to 4.58 % | >= 1.5 | schematic | vco bench in CI 7698bd6 |
| VCO coverage beyond 6.0 / 4.0 GHz at the crossings: ss with bcs passives; ff at 125 C and 1.14 V; ff with wcs passives (the loop's input stages on the tanks) | 2.04 / 1.98 % (ss); 3.37 / 1.89 % (ff) | >= 1.5 | schematic | vco_cross bench in CI 7698bd6 (doc/crossing_runs.md) |
| VCO start-up loop gain / fine over coarse step / mode purity | 2.37 to 3.04 / 1.57 to 2.81 / 64.1 to 67.0 dB | >= 2 / >= 1.2 / >= 20 | schematic | vco bench in CI 7698bd6 |
| VCO saturation margin, read on a settled swing | 0.45 (tt -40 C) to 58.2 mV (ss -40 C) | >= 0 | schematic | vco bench in CI 7698bd6 |
| cores' phase drift under mismatch, ss, 20 seeded samples (tail bits driven as the logic drives them) | 0.0087 to 0.0121 deg | <= 5 | schematic | vco_mm bench in CI 7698bd6 |
| detector window W at 6.0 / 4.0 GHz, tt / ss / ff | 56.4 / 83.8; 68.6 / 101.8; 45.5 / 67.1 ps; no wrong flag | 42-78 / 63-117 | schematic | bbpd_window bench in CI 7698bd6 |
| injector spread, 6.0 GHz | 0.105 rad at ss 125 C; 0.071 to 0.174 rad over the corners, temperature ends and crossings, 0.223 rad in the low mode at the hot crossing | 0.10 +-10 % at ss 125 C, <= 0.20 (budget) | schematic | `benches/inj.py` (doc/injector_corners.md, 2026-12-22) |
| injector edge template, ss 125 C | 0.51 ps (4.83 ps/rad, lock error 2.8 ppm) | <= 0.6 (budget) | schematic | same runs |
| div2_cml and outbuf_cml on bias_beta at -40 and 125 C, 0.2 V peak differential in | div2: rail-to-rail clock everywhere, chain /24 and /16; outbuf: 647 mVppd (ss 125 C) to 1561 | outbuf >= 500 | schematic | `benches/div.py` (doc/cml_corners.md, 2026-12-21) |

CI's time: CI 7698bd6 took 139.5 minutes (8370 s, `make test` exited 0), over CI's hard limit of 120 on this machine: the tests 5, sign-off's main run 105 (every bench at every corner at once), its faults check 29 (the model bench's rerun at ss for bbpd_polarity the longest). The benches printed 863.8 CPU-minutes with the faults' reruns (main run 758.6: loop 370.1, with tt 112.4, ss 165.0 and ff 92.7; model 115.1; vco_mm 112.3; vco 108.0; vco_cross 34.5; bbpd_window 14.4; logic 4.2; the faults' reruns 105.2, the model's 87.5 of it), and every process of `make test` 874.7. Scaled by the vco job at ff (16.75 here against the budget's 10.5) that is about 87 minutes and 542 CPU-minutes against the budget of 45 and 300 (Ditmo architecture, Sign-off in CI): not met (signoff/pending ci_budget, doc/failures/ci-time-slow-machine.md).

Faults: four are entered in signoff/ditmo.toml, and sign-off plants each in every run after the
main run: swapped_edges (the measurements' tests), coarse_compare (the logic bench),
window_mode_gate (bbpd_window, row window_hi) and bbpd_polarity (the detector's decision inverted;
the model bench at ss, row lock_time_hi). In CI 7698bd6 sign-off counted all four caught ("faults 4 of 4 items passed, 1750 s"); with bbpd_polarity planted the model bench at ss printed lock_hi_us = lock_lo_us = 64, the cold start's bound with no lock, against the row's 40.

The plots: `doc/plots/tuning_tt.png` (AC tuning curves at tt, 25 C, from the vco bench's run
build/runs/vco_tt_25: `benches/vco.py --corner tt --temp 25` on 7698bd6, 2026-12-24), `doc/plots/lock_tt.png` (the 6.0 GHz loop's output phase and tracking code
in a 45-cycle lock run of the whole deck, build/runs/lead_l45, before the tanks' common mode was
carried), both drawn by `doc/plots/make_plots.py`; `doc/plots/rj_tt.png` (phase noise by source,
an estimate, drawn by `benches/model_bench.py --corner tt --write-fit --plots` on 0799789,
2026-12-22). The crossing runs (slow and cold, fast and hot at low supply, passives against
transistors) are listed in doc/crossing_runs.md.

## Sign-off

`signoff` is a tool the project needs (it is on the machine's PATH; `signoff help` is its
manual). `signoff run signoff/ditmo.toml` judges the design against the specification's locked
limits (`signoff/ditmo.limits.toml`); its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failing item is on `signoff/pending`, which lists what is
not met yet with its reason. The project's own review of the plan's faults is `doc/design_review.rst`.

## Two commands

- `make run`: the whole transistor loop at the typical corner (benches/loop.py --corner tt
  --table): per mode the tail code by a short amplitude search in the tank deck, coarse and fine
  codes placed at the run's own time step, the lock phase from a tank-deck phase-response run, a
  four-cycle whole-deck run that trims the DTC under injection, the two ten-cycle runs at +-4 ps
  (lock_count, lock_sign, output swing, duty, power) and the edge model's settle on the bench's
  own fit (4.0 GHz lock error); at 6.0 GHz a whole-deck settle of 8 + 20 cycles gives the lock
  error; then its table, each figure with its run. doc/loop_bench.md describes the runs. The same bench ran at tt in CI 7698bd6 under sign-off; `make run` itself (with `--table`) was
  not run on a fresh clone in this revision.
- `make test`: everything CI runs: the measurements' and the model's tests, the logic's cocotb
  tests, the behavioural loop at 6.0 and 4.0 GHz, and `signoff run signoff/ditmo.toml` whole.
  `.ci/run` installs what the project imports (requirements.txt, and make from Debian where it is
  missing), calls it, then prints signoff/pending, each bench's CPU-minutes and their sum, the
  milliseconds a step of each deck and CI's wall time.

Outside the sign-off: `make model-corners` (the model bench at tt and ff, where only stretch rows
read it; their last results stand on signoff/pending), `make release` (sign-off's release run)
and `make plots`.

Both need ngspice (with its Icarus d_cosim model), Icarus Verilog, `signoff` and the kit under
$PDK_ROOT/ihp-sg13g2, as the machine has them.

## Where things are

```
analog/*.sp            one block a file, hand-written SPICE, a reason beside every size
analog/behavioural/    the loop on behavioural blocks, fitted at the corner (benches/loop_bhv.py)
benches/               plain ngspice decks and their scripts; benches/levels/ the levels above
benches/tables/        gm/ID and delay tables, the injector's phase response (generated, with their generators)
rtl/  tb/              synthesisable logic and its cocotb tests; benches/cosim/ runs it in ngspice
model/  tests/         edge-by-edge model, RJ estimate, measurements (product code) and their tests
signoff/               sign-off configuration, the locked limits, the pending list
doc/                   review table (design_review.rst), block ports, rules for parts not built yet,
                       injector, CML and crossing runs at the corners, failures/, plots
```
