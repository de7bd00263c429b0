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

Status: CI runs `make test` on CI's set of benches, the ones that fit CI's 120 minutes on the
machine of the day: the vco, vco_mm, bbpd_window and logic benches at their corners, the
measurements' and model's tests, the behavioural loop and the faults. The whole transistor loop
and the model bench with its block measurements run in `make full` (the whole sign-off,
DITMO_FULL=1) and `make run`; under `make test` they exit 3, and signoff/pending lists each of
their rows with its last recorded result (on the machine of 2026-12-22 every bench ran about 2.3
times slower than in CI a205d8a, and a CI with them would have passed 120 minutes). Every block is
in transistors; the logic is complete in SystemVerilog with its closed-loop cocotb bench (76
cases, 2 listed misses); the edge-by-edge model runs with the logic at the slow corner and met its
rows there on settled templates (CI a205d8a). The deterministic jitter was met at ss on
transistors (1.00 ps against 1.2, CI a205d8a). The lock rows are met at every corner and mode
where last recorded: the two that CI a205d8a missed (6.0 GHz at tt, 4.0 GHz at ss) met from a
third run started by the fit of the first two (+2.50 and -0.07 ppm, standalone runs of
2026-12-22). Not signed off. The VCO core's layout and the logic's flow are still to come.

Each figure names its level and its run. All are schematic level (no layout yet) or model level.
"CI c8e9727" is `make test` on a clean clone of c8e9727 (CI's set, empty HOME, 2026-12-22 from
18:55 UTC); "CI a205d8a" the last CI with the loop and model benches (2026-12-22, 07:52 to 09:22
UTC, on a machine about 2.3 times faster), "CI 50cf86b" the one before it; "CI 13d9ff2" the last
run with the full-strength injector (2026-12-21). A figure of CI a205d8a is of the design before
the day's later changes (the loop's third lock run, no rshunt, the dividers' leakers, bbpd's holds). The other runs are standalone runs of the named bench on 2026-12-22 (their folders
under build/runs/).

| figure | value | limit | level | run |
|---|---|---|---|---|
| 6.0 GHz lock error, tt / ss / ff (a 40-cycle approach run fitted as two exponentials, then 20 + 20 cycles started where the fit's slow part is zero; where that run still moves, a third of 20 + 20 from the two runs' joint fit; last 20 read) | +2.50 / 5.14 / 0.89 ppm | <= 10 | schematic | tt: run hi_lock3, loop bench standalone on 093be8b (attempt 3); ss, ff: run hi_lock, CI a205d8a (before attempt 3 and the DC-path changes) |
| 4.0 GHz lock error, tt / ss / ff (as above) | -4.94 / -0.07 / 1.93 ppm | <= 10 | schematic | tt: run lo_lock, CI a205d8a and standalone on 784f8bf; ss: run lo_lock3, standalone on 34213f3 (attempt 3); ff: CI a205d8a |
| 6.0 GHz deterministic jitter, ss (output-path deck, 200 steps a cycle, 30 + 10 cycles from the lock phase, one pulse skipped in the window) | 1.00 ps (window lock error 12.5 ppm, creep -0.49 ps, residual df +0.13 MHz) | <= 1.2 | schematic | loop bench in CI a205d8a (the same figures in CI 50cf86b) |
| spur of the DJ run's own edges, ss, against the model in the same case and df | -48.3 dBc against -49.0 dBc (0.7 dB apart) | within 3 dB | schematic and model | loop bench in CI a205d8a and CI 50cf86b; `benches/model_bench.py --corner ss --fit ... --dj-df-mhz 0.13` on the ss fit of a clean clone of 29707dd |
| output swing (6.0 GHz), tt / ss / ff | 1071 / 655 / 1270 mVppd | >= 500 | schematic | loop bench in CI a205d8a |
| output duty error (worse mode), tt / ss / ff | 0.85 / 0.57 / 0.75 % | <= 2 | schematic | loop bench in CI a205d8a |
| power of the transistor blocks, 6.0 GHz, tt (ss 8.5, ff 13.1) | 11.1 mW | <= 24 | schematic | loop bench in CI a205d8a |
| phase step, ss: model against transistors | 14.6 % of the step at most, with the full-strength injector; not compared at a quarter strength | model within 20 % | schematic and model | CI 5008bc6, `compare_step` of benches/model_bench.py (outside CI) |
| reference spur after tracking, ss, 6.0 / 4.0 GHz (settled templates, -3.4 / -1.0 ppm over 80 periods) | -49.6 / -65.8 dBc | <= -40 | model | model bench in CI a205d8a |
| reference spur after tracking, tt, 6.0 / 4.0 GHz (stretch rows) | -49.7 / -53.8 dBc | <= -45 (stretch) | model | `benches/model_bench.py --corner tt --write-fit` on 0799789 (outside CI) |
| random jitter, 10 kHz to 100 MHz, ss (an estimate; the tracking's steps at 1 K per ms are 0.273 ps of it) | 0.321 ps | <= 1.5 | model | model bench in CI a205d8a |
| lock from cold start, ss, 6.0 / 4.0 GHz | 37.52 / 37.54 us | <= 40 | model with logic | model bench in CI a205d8a |
| monitor reading of the free-running frequency, ss | 0.019 % | <= 0.25 | model with logic | model bench in CI a205d8a |
| loss-of-lock flag after a step to twice the lock-range edge, ss, 6.0 / 4.0 GHz | 64 / 80 reference cycles | <= 256 | model with logic | model bench in CI a205d8a |
| logic bench | 76 cases, 2 failures, both listed misses | 0 | logic | logic bench in CI c8e9727 |
| VCO coverage beyond 6.0 / 4.0 GHz, every corner, -40 and 125 C | 3.29 to 5.24 % / 2.67 to 4.60 % | >= 1.5 | schematic | vco bench in CI c8e9727 |
| VCO start-up loop gain / fine over coarse step / mode purity | 2.36 to 3.04 / 1.58 to 2.81 / 65.5 to 68.1 dB | >= 2 / >= 1.2 / >= 20 | schematic | vco bench in CI c8e9727 |
| VCO saturation margin, read on a settled swing | 2.0 (tt -40 C) to 60.6 mV (ss -40 C) | >= 0 | schematic | vco bench in CI c8e9727 |
| cores' phase drift under mismatch, ss, 20 seeded samples (the calibration's result checked on each) | 1.30 to 1.78 deg | <= 5 | schematic | vco_mm bench in CI c8e9727 |
| detector window W at 6.0 / 4.0 GHz, tt / ss / ff | 57.0 / 83.2; 68.5 / 101.2; 45.5 / 67.3 ps; no wrong flag | 42-78 / 63-117 | schematic | bbpd_window bench in CI c8e9727 |
| injector spread, 6.0 GHz | 0.105 rad at ss 125 C; 0.071 to 0.174 rad over the corners, temperature ends and crossings, 0.223 rad in the low mode at the hot crossing | 0.10 +-10 % at ss 125 C, <= 0.20 (budget) | schematic | `benches/inj.py` (doc/injector_corners.md) |
| injector edge template, ss 125 C | 0.51 ps (4.83 ps/rad, lock error 2.8 ppm) | <= 0.6 (budget) | schematic | same runs |
| injector enable and skip toggled 0.2 to 0.3 ns after reference edges, tt, ss -40 and 125 C, ff -40 C | 152 of 152 pulses, exactly one dropped a skip request, no runt or late pulse | | schematic | same runs |
| div2_cml and outbuf_cml on bias_beta at -40 and 125 C, 0.2 V peak differential in | div2: rail-to-rail clock everywhere, chain /24 and /16; outbuf: 647 mVppd (ss 125 C) to 1561 | outbuf >= 500 | schematic | `benches/div.py` (doc/cml_corners.md) |

CI's time: CI c8e9727 (CI's set) ran 54.9 minutes (3292 s; sign-off's faults check 10.2 of
them) and make test used 347.1 CPU-minutes; the benches printed 337.7 (vco 151.3 over three
corners at -40 and 125 C, vco_mm 115.5 for 20 samples, bbpd_window 64.9 with the fault's reruns,
logic 6.0; the loop and model benches exit 3 there). That is under the 480 of eight cores, not
under the 200 that a machine with two cores would allow. The same decks ran about 2.3 times slower
on that machine than in CI a205d8a, which took 90.7 minutes and 495.6 CPU-minutes with every bench
(loop ss 106.4, ff 70.3, tt 69.4; model ss 62.9); a CI of e021a7a with them was stopped 70 minutes
in, its loop and model benches still at their placement (doc/failures/ci-time-slow-machine.md).
The model bench at tt and ff, the fault bbpd_polarity (release run only) and the phase-step run
(`--step`) run outside CI, as do the loop and model benches now (`make full`).

Faults: four are entered in signoff/ditmo.toml. In CI sign-off plants three and each is caught:
swapped_edges (the measurements' tests), coarse_compare (the logic bench) and window_mode_gate
(bbpd_window, row window_hi). The fourth, bbpd_polarity (the detector's decision inverted; row
lock_time_hi), runs only with `signoff run --release`. Its own run on a patched copy (`signoff sim
signoff/ditmo.toml model --corner ss`, 2026-12-21) printed lock_hi_us = 64, the cold start's bound
with no lock, against the row's 40; in the release run on 3d32e44 (2026-12-21, 21:38 to 22:48 UTC)
signoff did not count it caught, since the bench exited 1 for want of the figures taken in lock.
The bench now exits 0 in that case (those rows still fail for want of a value); no release run
has run on that change.

The plots: `doc/plots/tuning_tt.png` (tuning curves at tt, from the vco bench's run
build/runs/vco_tt_25), `doc/plots/lock_tt.png` (the 6.0 GHz loop's output phase and tracking code
in a 45-cycle lock run of the whole deck, build/runs/lead_l45), both drawn by
`doc/plots/make_plots.py`; `doc/plots/rj_tt.png` (phase noise by source, an estimate, drawn by
`benches/model_bench.py --corner tt --write-fit --plots` on 0799789, 2026-12-22). The crossing runs (slow and cold, fast and hot at low
supply, passives against transistors) are listed in doc/crossing_runs.md.

## Sign-off

`signoff` is a tool the project needs (it is on the machine's PATH; `signoff help` is its
manual). `signoff run signoff/ditmo.toml` judges the design against the specification's locked
limits (`signoff/ditmo.limits.toml`); its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means every failing item is on `signoff/pending`, which lists what is
not met yet with its reason. The project's own review of the plan's faults is `doc/design_review.rst`.

## Two commands

- `make run`: the whole transistor loop at the typical corner (benches/loop.py: the tail code by
  the amplitude calibration in the tank deck, coarse and fine codes placed at the run's own time
  step, the lock phase from a tank-deck phase-response run, then at 6.0 and 4.0 GHz the whole deck
  started there: a 40-cycle approach run, then 20 + 20 cycles from where its fit puts the slow
  part at zero, and where that run's phase still moves more than 0.48 ps over the 20 cycles it is
  read on, a third run of 20 + 20 from the two runs' joint fit: lock error, output swing and duty
  over the last 20 of the run the rows read, power) and its table, each figure with its run.
  doc/loop_bench.md describes the runs. The loop bench at tt took 69.4 CPU-minutes in CI a205d8a;
  on the machine of 2026-12-22, beside other jobs, its first two runs a mode took 85 minutes
  (150.3 CPU-minutes, 784f8bf) and the third run at 6.0 GHz 21 more (093be8b, `--resume`); a
  fresh `make run` with the third run has not been run in one go.
- `make test`: everything CI runs: the measurements' and the model's tests, the logic's cocotb
  tests, the behavioural loop at 6.0 and 4.0 GHz, and `signoff run signoff/ditmo.toml` on CI's set
  (the vco, vco_mm, bbpd_window and logic benches at their corners, and the faults; the loop and
  model benches exit 3 there). `.ci/run` installs what the project imports (requirements.txt),
  then calls it.

What CI leaves out for its time has a target of its own, each named on signoff/pending with its
last recorded result: `make full` (the whole sign-off with the loop and model benches,
DITMO_FULL=1; estimated at well over two hours on eight cores of the machine of 2026-12-22, not run), `make
model-corners` (the model bench at tt and ff, the stretch rows), `make step` (the model fitted at
ss, then the loop's phase-step run and their comparison, row step_model) and `make release`
(sign-off's release run with the long benches, which also plants the fault bbpd_polarity).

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
